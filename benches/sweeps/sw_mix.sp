* BOUMIX sw_mix: mix with the IF frequency, RF power, LO drive and FFT window as parameters
.include ../../netlist/bmx_top.spice
.include ../fixture.inc
xdut vdd 0 iref rf lop lon ifp ifn bmx_top
* VBN and VBG near IREF's level: at -40 C gmin stepping can find VBG singular (design notes R4)
.nodeset v(xdut.vbn)=0.5 v(xdut.vbg)=0.5
* the bias stacks' inner nodes near their level: Newton failed once without them (design notes N2)
.nodeset v(xdut.xbias.dm)=0.06 v(xdut.xbias.bc1)=0.12 v(xdut.xbias.bc2)=0.05
* fif: IF frequency; twin: FFT window, whole periods of the IF, the RF, the LO and the 5 ps step (20 ns at 100 MHz)
.param prf=-30 fif=100e6 twin=20n
.param frf={flo+fif}
.param arf={2*sqrt(2*50*1e-3*10**(prf/10))}
vrf rfs 0 dc 0 sin(0 {arf} {frf})
* the run's own parameters, after any override, for the post
.csparam p_prf={prf}
.csparam p_fif={fif}
.csparam p_frf={frf}
.csparam p_flo={flo}
.csparam p_alo={alo}
.csparam p_twin={twin}
.save v(vdd) v(ifp) v(ifn) v(xdut.ifp_c) v(xdut.ifn_c) v(xdut.xcore.g) i(vdd)
.tran 5p {60n+twin} 0 5p
.control
run
set numdgt=15
print p_prf p_fif p_frf p_flo p_alo p_twin > sw_mix_params.txt
let p_vdd = -v(vdd)*i(vdd)
meas tran p_avg avg p_vdd from=60n to=80n
let power_mw = p_avg*1000
print power_mw
set wr_singlescale
set wr_vecnames
linearize v(ifp) v(ifn) v(xdut.ifp_c) v(xdut.ifn_c) v(xdut.xcore.g)
wrdata sw_mix.dat v(ifp) v(ifn) v(xdut.ifp_c) v(xdut.ifn_c) v(xdut.xcore.g)
.endc

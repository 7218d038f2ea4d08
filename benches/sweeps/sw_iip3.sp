* BOUMIX sw_iip3: iip3 with the LO drive and the FFT window as parameters
.include ../../netlist/bmx_top.spice
.include ../fixture.inc
xdut vdd 0 iref rf lop lon ifp ifn bmx_top
* VBN and VBG near IREF's level: at -40 C gmin stepping can find VBG singular (design notes R4)
.nodeset v(xdut.vbn)=0.5 v(xdut.vbg)=0.5
* the bias stacks' inner nodes near their level: Newton failed once without them (design notes N2)
.nodeset v(xdut.xbias.dm)=0.06 v(xdut.xbias.bc1)=0.12 v(xdut.xbias.bc2)=0.05
* twin: 100 ns, one whole period of the 10 MHz spacing (as iip3); 200 ns for the spectrum down to 10 MHz
.param prf=-30 f1=1000e6 f2=1010e6 twin=100n
.param arf={2*sqrt(2*50*1e-3*10**(prf/10))}
* two tones in series: each alone is -30 dBm available from the 50 ohm source
vrf1 rfs rfm dc 0 sin(0 {arf} {f1})
vrf2 rfm 0 dc 0 sin(0 {arf} {f2})
* the run's own parameters, after any override, for the post
.csparam p_prf={prf}
.csparam p_f1={f1}
.csparam p_f2={f2}
.csparam p_flo={flo}
.csparam p_alo={alo}
.csparam p_twin={twin}
.save v(ifp) v(ifn)
.tran 5p {60n+twin} 0 5p
.control
run
set numdgt=15
print p_prf p_f1 p_f2 p_flo p_alo p_twin > sw_iip3_params.txt
set wr_singlescale
set wr_vecnames
linearize v(ifp) v(ifn)
wrdata sw_iip3.dat v(ifp) v(ifn)
.endc

* BOUMIX lo_only: the LO alone, the RF source at 0 V
.include ../netlist/bmx_top.spice
.include fixture.inc
xdut vdd 0 iref rf lop lon ifp ifn bmx_top
* VBN and VBG near IREF's level: at -40 C gmin stepping can find VBG singular (design notes R4)
.nodeset v(xdut.vbn)=0.5 v(xdut.vbg)=0.5
* the bias stacks' inner nodes near their level: Newton failed once without them (design notes N2)
.nodeset v(xdut.xbias.dm)=0.06 v(xdut.xbias.bc1)=0.12 v(xdut.xbias.bc2)=0.05
vrf rfs 0 dc 0
.save v(ifp) v(ifn) v(rf) v(xdut.ifp_c) v(xdut.ifn_c)
.control
* each follower's coupling, R_AC x C_AC at this corner and seed; the longer of the two sets the read (DR-20)
op
let tau_p = @n.xdut.xsfp.xr_ac.nr1[r_dc]*@c.xdut.xsfp.xc_ac.c1[capacitance]
let tau_n = @n.xdut.xsfn.xr_ac.nr1[r_dc]*@c.xdut.xsfn.xc_ac.c1[capacitance]
let tau = tau_p
if tau_n > tau_p
  let tau = tau_n
end
* the window: two whole IF periods from the first 10 ns mark at or past five time constants; the post checks it
let t_read = 10n*ceil(5*tau/10n)
let t_stop = t_read + 20n
* kept from one IF period before it: linearize extrapolates its first sample
let t_keep = t_read - 10n
print tau > lo_only_tau.txt
* max step 10 ps: against 5 ps the offset moved < 1 uV and the leakage < 0.02 dB (seeds 3, 7, 19, 23), in half the time
tran 5p $&t_stop $&t_keep 10p
set numdgt=15
set wr_singlescale
set wr_vecnames
linearize v(ifp) v(ifn) v(rf) v(xdut.ifp_c) v(xdut.ifn_c)
wrdata lo_only.dat v(ifp) v(ifn) v(rf) v(xdut.ifp_c) v(xdut.ifn_c)
.endc

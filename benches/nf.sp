* BOUMIX nf: SSB noise figure estimate from .noise by device and a short transient
.include ../netlist/bmx_top.spice
.include fixture.inc
xdut vdd 0 iref rf lop lon ifp ifn bmx_top
* VBN and VBG near IREF's level: at -40 C gmin stepping can find VBG singular (design notes R4)
.nodeset v(xdut.vbn)=0.5 v(xdut.vbg)=0.5
* the bias stacks' inner nodes near their level: Newton failed once without them (design notes N2)
.nodeset v(xdut.xbias.dm)=0.06 v(xdut.xbias.bc1)=0.12 v(xdut.xbias.bc2)=0.05
.param prf=-30 frf=1e9
.param arf={2*sqrt(2*50*1e-3*10**(prf/10))}
vrf rfs 0 dc 0 ac 1 sin(0 {arf} {frf})
.control
noise v(xdut.ifp_c) vrf dec 1 1e9 1e9 1
print all > nf_rf.txt
noise v(xdut.xcore.g) vrf dec 1 1e9 1e9 1
print all > nf_gate.txt
noise v(ifp,ifn) vrf dec 1 100e6 100e6 1
print all > nf_if.txt
* the IF node's own response (DR-9): R_L's noise on IFP_C at 1 MHz and at 100 MHz is 4kT/R_L |Z_IF|^2
noise v(xdut.ifp_c) vrf dec 1 1e6 1e6 1
print all > nf_pole_lo.txt
noise v(xdut.ifp_c) vrf dec 1 100e6 100e6 1
print all > nf_pole_if.txt
op
print @n.xdut.xcore.xgm.xm_gm.nsg13_lv_nmos[ids] > nf_op.txt
* the transient saves only what the sum needs; the noise analyses above keep every device's share
save v(ifp) v(ifn) v(xdut.xcore.g) @n.xdut.xcore.xgm.xm_gm.nsg13_lv_nmos[ids] @n.xdut.xcore.xsw.xm_swp.nsg13_lv_nmos[ids] @n.xdut.xcore.xsw.xm_swn.nsg13_lv_nmos[ids]
tran 5p 80n 0 5p
set numdgt=15
set wr_singlescale
set wr_vecnames
linearize v(ifp) v(ifn) v(xdut.xcore.g) @n.xdut.xcore.xgm.xm_gm.nsg13_lv_nmos[ids] @n.xdut.xcore.xsw.xm_swp.nsg13_lv_nmos[ids] @n.xdut.xcore.xsw.xm_swn.nsg13_lv_nmos[ids]
wrdata nf.dat v(ifp) v(ifn) v(xdut.xcore.g) @n.xdut.xcore.xgm.xm_gm.nsg13_lv_nmos[ids] @n.xdut.xcore.xsw.xm_swp.nsg13_lv_nmos[ids] @n.xdut.xcore.xsw.xm_swn.nsg13_lv_nmos[ids]
.endc

* BOUMIX iip3: two -30 dBm tones at 1000 and 1010 MHz
.include ../netlist/bmx_top.spice
.include fixture.inc
xdut vdd 0 iref rf lop lon ifp ifn bmx_top
* VBN and VBG near IREF's level: at -40 C gmin stepping can find VBG singular (design notes R4)
.nodeset v(xdut.vbn)=0.5 v(xdut.vbg)=0.5
* the bias stacks' inner nodes near their level: Newton failed once without them (design notes N2)
.nodeset v(xdut.xbias.dm)=0.06 v(xdut.xbias.bc1)=0.12 v(xdut.xbias.bc2)=0.05
.param prf=-30 f1=1000e6 f2=1010e6
.param arf={2*sqrt(2*50*1e-3*10**(prf/10))}
* two tones in series: each alone is -30 dBm available from the 50 ohm source
vrf1 rfs rfm dc 0 sin(0 {arf} {f1})
vrf2 rfm 0 dc 0 sin(0 {arf} {f2})
.save v(ifp) v(ifn) v(xdut.ifp_c) @n.xdut.xsfp.xm_sk.nsg13_lv_nmos[vds] @n.xdut.xsfp.xm_sk.nsg13_lv_nmos[vdss] @n.xdut.xsfn.xm_sk.nsg13_lv_nmos[vds] @n.xdut.xsfn.xm_sk.nsg13_lv_nmos[vdss]
.tran 5p 160n 0 5p
.control
run
set numdgt=15
set wr_singlescale
set wr_vecnames
linearize v(ifp) v(ifn) v(xdut.ifp_c) @n.xdut.xsfp.xm_sk.nsg13_lv_nmos[vds] @n.xdut.xsfp.xm_sk.nsg13_lv_nmos[vdss] @n.xdut.xsfn.xm_sk.nsg13_lv_nmos[vds] @n.xdut.xsfn.xm_sk.nsg13_lv_nmos[vdss]
wrdata iip3.dat v(ifp) v(ifn) v(xdut.ifp_c) @n.xdut.xsfp.xm_sk.nsg13_lv_nmos[vds] @n.xdut.xsfp.xm_sk.nsg13_lv_nmos[vdss] @n.xdut.xsfn.xm_sk.nsg13_lv_nmos[vds] @n.xdut.xsfn.xm_sk.nsg13_lv_nmos[vdss]
.endc

* BOUMIX headroom: mix's conditions, read inside the core's devices
.include ../netlist/bmx_top.spice
.include fixture.inc
xdut vdd 0 iref rf lop lon ifp ifn bmx_top
* VBN and VBG near IREF's level: at -40 C gmin stepping can find VBG singular (design notes R4)
.nodeset v(xdut.vbn)=0.5 v(xdut.vbg)=0.5
* the bias stacks' inner nodes near their level: Newton failed once without them (design notes N2)
.nodeset v(xdut.xbias.dm)=0.06 v(xdut.xbias.bc1)=0.12 v(xdut.xbias.bc2)=0.05
.param prf=-30 frf=1e9
.param arf={2*sqrt(2*50*1e-3*10**(prf/10))}
vrf rfs 0 dc 0 sin(0 {arf} {frf})
.save v(ifp) v(ifn) v(xdut.ifp_c) v(xdut.ifn_c) v(xdut.xcore.g) v(xdut.xcore.tail)
+ @n.xdut.xcore.xgm.xm_gm.nsg13_lv_nmos[ids] @n.xdut.xcore.xgm.xm_gm.nsg13_lv_nmos[vds] @n.xdut.xcore.xgm.xm_gm.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xsw.xm_swp.nsg13_lv_nmos[ids] @n.xdut.xcore.xsw.xm_swp.nsg13_lv_nmos[vds] @n.xdut.xcore.xsw.xm_swp.nsg13_lv_nmos[vgt]
+ @n.xdut.xcore.xsw.xm_swn.nsg13_lv_nmos[ids] @n.xdut.xcore.xsw.xm_swn.nsg13_lv_nmos[vds] @n.xdut.xcore.xsw.xm_swn.nsg13_lv_nmos[vgt]
+ @n.xdut.xlobuf.xm_f.nsg13_lv_nmos[ids] @n.xdut.xlobuf.xm_s2.nsg13_lv_nmos[ids] v(xdut.xlobuf.vrt)
.tran 5p 80n 0 5p
.control
run
set numdgt=15
set wr_singlescale
set wr_vecnames
linearize v(ifp) v(ifn) v(xdut.ifp_c) v(xdut.ifn_c) v(xdut.xcore.g) v(xdut.xcore.tail) @n.xdut.xcore.xgm.xm_gm.nsg13_lv_nmos[ids] @n.xdut.xcore.xgm.xm_gm.nsg13_lv_nmos[vds] @n.xdut.xcore.xgm.xm_gm.nsg13_lv_nmos[vdss] @n.xdut.xcore.xsw.xm_swp.nsg13_lv_nmos[ids] @n.xdut.xcore.xsw.xm_swp.nsg13_lv_nmos[vds] @n.xdut.xcore.xsw.xm_swp.nsg13_lv_nmos[vgt] @n.xdut.xcore.xsw.xm_swn.nsg13_lv_nmos[ids] @n.xdut.xcore.xsw.xm_swn.nsg13_lv_nmos[vds] @n.xdut.xcore.xsw.xm_swn.nsg13_lv_nmos[vgt] @n.xdut.xlobuf.xm_f.nsg13_lv_nmos[ids] @n.xdut.xlobuf.xm_s2.nsg13_lv_nmos[ids] v(xdut.xlobuf.vrt)
wrdata headroom.dat v(ifp) v(ifn) v(xdut.ifp_c) v(xdut.ifn_c) v(xdut.xcore.g) v(xdut.xcore.tail) @n.xdut.xcore.xgm.xm_gm.nsg13_lv_nmos[ids] @n.xdut.xcore.xgm.xm_gm.nsg13_lv_nmos[vds] @n.xdut.xcore.xgm.xm_gm.nsg13_lv_nmos[vdss] @n.xdut.xcore.xsw.xm_swp.nsg13_lv_nmos[ids] @n.xdut.xcore.xsw.xm_swp.nsg13_lv_nmos[vds] @n.xdut.xcore.xsw.xm_swp.nsg13_lv_nmos[vgt] @n.xdut.xcore.xsw.xm_swn.nsg13_lv_nmos[ids] @n.xdut.xcore.xsw.xm_swn.nsg13_lv_nmos[vds] @n.xdut.xcore.xsw.xm_swn.nsg13_lv_nmos[vgt] @n.xdut.xlobuf.xm_f.nsg13_lv_nmos[ids] @n.xdut.xlobuf.xm_s2.nsg13_lv_nmos[ids] v(xdut.xlobuf.vrt)
.endc

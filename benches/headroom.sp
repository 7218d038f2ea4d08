* BOUMIX headroom: mix's conditions (RF -30 dBm at 1 GHz from 50 ohm, LO 0 dBm per side at 900 MHz, IF into
* 2 kohm || 0.3 pF) on the whole mixer (bmx_top) with the drawn core as signoff gives it (extracted; the schematic
* with --schematic), for the figures inside the core's devices: the extraction keeps the schematic's device names
* and instance paths (layout/fingers.py), so xcore.xgm.xm_gm is the same device on both. Prints (measure/post.py
* headroom, over two whole IF periods after 60 ns of settling): id_ma (M_GM's mean I_D), tail_min, gm_vds_margin
* (M_GM's V_DS - V_dsat, least, at the LO crossing), sw_vds_ov (the conducting switch's V_DS - V_ov, least, at
* the IF trough), ifc_swing and ifc_trough (IFP_C about its mean, and its least), cg_db (as mix, for reference),
* replica_share (the switch replica's follower M_F over its branch, I(M_F) / I(M_S2) in bmx_lobuf) and vrt.
.include ../netlist/bmx_top.spice
.include fixture.inc
* the whole mixer; this bench probes the core's devices by their schematic names
xdut vdd 0 iref rf lop lon ifp ifn bmx_top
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

* mix's drive and readout, shared by mix and mix_sch
.param prf=-30 frf=1e9
.param arf={2*sqrt(2*50*1e-3*10**(prf/10))}
vrf rfs 0 dc 0 sin(0 {arf} {frf})
.save v(vdd) v(ifp) v(ifn) v(xdut.ifp_c) v(xdut.ifn_c) v(xdut.xcore.g) v(xdut.xcore.tail) i(vdd)
+ @n.xdut.xsfp.xm_sk.nsg13_lv_nmos[vds] @n.xdut.xsfp.xm_sk.nsg13_lv_nmos[vdss] @n.xdut.xsfn.xm_sk.nsg13_lv_nmos[vds] @n.xdut.xsfn.xm_sk.nsg13_lv_nmos[vdss]
.tran 5p 80n 0 5p
.control
run
let p_vdd = -v(vdd)*i(vdd)
meas tran p_avg avg p_vdd from=60n to=80n
let power_mw = p_avg*1000
print power_mw
set numdgt=15
set wr_singlescale
set wr_vecnames
linearize v(ifp) v(ifn) v(xdut.ifp_c) v(xdut.ifn_c) v(xdut.xcore.g) v(xdut.xcore.tail) @n.xdut.xsfp.xm_sk.nsg13_lv_nmos[vds] @n.xdut.xsfp.xm_sk.nsg13_lv_nmos[vdss] @n.xdut.xsfn.xm_sk.nsg13_lv_nmos[vds] @n.xdut.xsfn.xm_sk.nsg13_lv_nmos[vdss]
wrdata mix.dat v(ifp) v(ifn) v(xdut.ifp_c) v(xdut.ifn_c) v(xdut.xcore.g) v(xdut.xcore.tail) @n.xdut.xsfp.xm_sk.nsg13_lv_nmos[vds] @n.xdut.xsfp.xm_sk.nsg13_lv_nmos[vdss] @n.xdut.xsfn.xm_sk.nsg13_lv_nmos[vds] @n.xdut.xsfn.xm_sk.nsg13_lv_nmos[vdss]
.endc

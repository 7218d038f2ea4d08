* BOUMIX mix: the whole mixer at 1 GHz RF (-30 dBm from 50 ohm), 900 MHz LO (0 dBm per side), IF into 2 kohm || 0.3 pF
* Prints (model/post.py mix, FFT over two whole 10 ns IF periods after 60 ns of settling): cg_db (differential IF at
* the buffer output over v(G)), cg_ifc_db (at the core's IF nodes), power_mw, tail_min and tail_on (TAIL's least
* and most), sink_vds_margin (the follower sinks' V_DS - V_dsat, least of both sides), ifc_swing (peak swing on
* IFP_C about its mean), ifc_trough and the IF spectrum's main tones. It probes nets only (G, TAIL, IFP_C, IFN_C
* are labelled in the drawn core), so it runs on the extracted core as on the schematic; the figures inside the
* core's devices (I_D, M_GM's and the switches' margins) come from the headroom bench.
.include ../netlist/bmx_top.spice
.include fixture.inc
* the whole mixer, every block as transistors (the core as drawn, once it is)
xdut vdd 0 iref rf lop lon ifp ifn bmx_top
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

* BOUMIX nf: SSB noise figure at the 100 MHz IF, an ESTIMATE (ngspice has no periodic noise analysis and its
* devices are silent in transient). Method of the architecture (Budgets, Noise; DR-1, DR-2), at the balanced
* operating point (the LO sources at 0 V, both switches on at the crossing level, the true time average):
*   F_rf  = RF-side devices (the 50 ohm source, R_B, C_C, M_GM, the bleeder M_BL) over the source alone, .noise at
*           1 GHz on IFP_C; f_bleeder and share_bleeder_of_f_rf are the bleeder's part (DR-28)
*   N_if  = loads, coupling, followers and bias at 100 MHz on the differential output v(IFP,IFN)
*   N_x   = switches and the LO chain (buffer, its replica, the LO source resistors) at 100 MHz, differential
*   s_x   = share of the LO period in which both switches conduct (each > 10 % of I_D), from this bench's transient
*   CG    = this bench's own conversion gain from the same transient (-30 dBm), S_rs,G the source's noise at G
*   NF_SSB = 10*log10[(pi^2/4)*F_rf + (N_if + s_x*N_x)/(CG^2*S_rs,G)]          (measure/post.py nf)
* Also h_if_db and if_pole_mhz: the IF node's response at 100 MHz against 1 MHz, every capacitance counted.
* Bias as it is (DR-15): the .noise analyses run at the DC operating point with the LO at 0 V, where M_GM's I_D
* (id_op_ma) is below the running average with the LO on (id_avg_ma, this bench's transient, mix's and headroom's
* condition): TAIL rises when the LO runs and M_GM's r_o passes it on. Both are printed; the noise of the devices
* is that of the DC point, the gain (nf_cg_db) and the crossing share s_x those of the transient.
* The core is as signoff gives it (extracted; the schematic with --schematic): the estimate sorts the noise by
* device name and instance path, which the extraction keeps (layout/fingers.py); its wiring capacitors and dummies
* sit at the core's top level (xdut.xcore.c*, xdut.xcore.x<n>) and make no noise.
* Default sparse solver: KLU breaks .noise. The analyses run from the .control block, noise first.
.include ../netlist/bmx_top.spice
.include fixture.inc
* the whole mixer; this bench probes the core's devices by their schematic names
xdut vdd 0 iref rf lop lon ifp ifn bmx_top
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

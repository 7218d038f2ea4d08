* BOUMIX lo_only: LO on (900 MHz, 0 dBm per side), RF source at 0 V behind 50 ohm, IF into 2 kohm || 0.3 pF
* One mismatch sample a run (signoff draws the seeds). Prints (model/post.py lo_only, over two whole IF periods
* after 60 ns of settling): leak_dbm, the 900 MHz power delivered into the 50 ohm RF source; offset_mv, the
* differential IF DC offset v(IFP) - v(IFN), averaged; offset_drift_mv, the change of that offset over the
* window (mean of its second 10 ns less mean of its first); offset_ifc_mv, the same offset on the core's IF nodes.
* Settled offset (DR-15): the followers' coupling (R_AC x C_AC = 0.19 us) would carry the IF nodes' shift when
* the LO starts into the output for microseconds. The bench holds each follower's gate at VSFB, the coupling's
* own settled state (no DC current flows into the gate), until 40 ns, when the LO buffer, the switch gates
* (R_GB x C_LO = 10.5 ns) and the core have settled, then lets go: from then on the offset is the settled one,
* and the drift over the window says so. The switches are bench elements, not part of the mixer.
.include ../netlist/bmx_top.spice
.include fixture.inc
* the whole mixer, every block as transistors (the core as drawn, once it is)
xdut vdd 0 iref rf lop lon ifp ifn bmx_top
vrf rfs 0 dc 0
vhold hold 0 pwl(0 1 40n 1 40.5n 0)
shp xdut.xsfp.g xdut.vsfb hold 0 sw_hold
shn xdut.xsfn.g xdut.vsfb hold 0 sw_hold
.model sw_hold sw vt=0.5 vh=0.1 ron=10 roff=1e15
.save v(ifp) v(ifn) v(rf) v(xdut.ifp_c) v(xdut.ifn_c)
.tran 5p 80n 0 5p
.control
run
set numdgt=15
set wr_singlescale
set wr_vecnames
linearize v(ifp) v(ifn) v(rf) v(xdut.ifp_c) v(xdut.ifn_c)
wrdata lo_only.dat v(ifp) v(ifn) v(rf) v(xdut.ifp_c) v(xdut.ifn_c)
.endc

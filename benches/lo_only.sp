* BOUMIX lo_only: LO on (900 MHz, 0 dBm per side), RF source at 0 V behind 50 ohm, IF into 2 kohm || 0.3 pF
* One mismatch sample a run (signoff draws the seeds). Prints (model/post.py lo_only, over two whole IF periods
* after 60 ns of settling): leak_dbm, the 900 MHz power delivered into the 50 ohm RF source; offset_mv, the
* differential IF DC offset v(IFP) - v(IFN), averaged; offset_ifc_mv, the same on the core's IF nodes.
.include ../netlist/bmx_top.spice
.include fixture.inc
vrf rfs 0 dc 0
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

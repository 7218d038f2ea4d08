* BOUMIX mix_sch: mix on the core's schematic (bmx_top_sch), for the schematic design target cg_design_target
* Prints what mix prints (measure/post.py mix); the other benches run the core as signoff gives it (extracted).
.include ../netlist/bmx_top_sch.spice
.include fixture.inc
xdut vdd 0 iref rf lop lon ifp ifn bmx_top_sch
.include mix_body.inc

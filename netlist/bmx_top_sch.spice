* bmx_top_sch: bmx_top with the core's schematic (bmx_core_sch) under its own name, for the schematic design target
* (benches/mix_sch.sp); every other bench runs bmx_top, whose core signoff gives extracted (or as its schematic with
* --schematic). Ports, inner nets and wire loads (bmx_wires) as bmx_top.
.include bmx_top.spice
.include bmx_core_sch.spice

.subckt bmx_top_sch VDD VSS IREF RF LOP LON IFP IFN
* mirror of IREF: VBN for the sinks, filtered VBG for the transconductor, VSFB for the followers, VBP for the bleeder
xbias  IREF VBN VBG VSFB VBP VDD VSS        bmx_bias
* LO buffer; sets the switch gates' DC level from its switch replica (V_GB)
xlobuf LOP LON LOGP LOGN VBN VDD VSS        bmx_lobuf
* transconductor, switching pair, loads
xcore  VDD VSS RF VBG VBP LOGP LOGN IFP_C IFN_C bmx_core_sch
* AC-coupled source followers, one a side
xsfp   IFP_C IFP VSFB VBN VDD VSS           bmx_sf
xsfn   IFN_C IFN VSFB VBN VDD VSS           bmx_sf
* Wire loads between the drawn core and the blocks not drawn yet (DR-23), the kit's cparasitic to VSS, until
* both ends are drawn. About 0.1 fF per um: a 1 um line on Metal2 or Metal3 over the field is 0.075 to 0.09 fF/um
* in the kit's Magic rules (12 to 18 aF/um2, 31 to 35 aF/um an edge), rounded up for crossings and neighbours.
* Floorplan assumed: the LO buffer right of the core, the followers' C_AC above its capacitor row, the bias below.
* LOGP, LOGN: 38 um from the core's LO pins (Metal2, the switch column's right edge) to the core's right edge,
* about 40 um on to the buffer's C_LO and R_GB: 80 um
xwires LOGP LOGN IFP_C IFN_C VBG VSS         bmx_wires
.ends bmx_top_sch

* bmx_top: the whole BOUMIX mixer, every block as transistors.
* Ports: VDD VSS IREF (100 uA reference current from the bench into this pin) RF (50 ohm source)
*        LOP LON (differential LO, 0 dBm per side into 50 ohm) IFP IFN (buffered differential IF).
* Inner nets that benches probe keep the architecture's names: VBN VBG VSFB LOGP LOGN IFP_C IFN_C,
* and inside xcore G and TAIL; inside xlobuf V_GB.
.include bmx_core.spice
.include ../build/xschem/bmx_bias.spice
.include ../build/xschem/bmx_lobuf.spice
.include ../build/xschem/bmx_sf.spice

.subckt bmx_top VDD VSS IREF RF LOP LON IFP IFN
* mirror of IREF: VBN for the sinks, filtered VBG for the transconductor, VSFB for the followers, VBP for the bleeder
xbias  IREF VBN VBG VSFB VBP VDD VSS        bmx_bias
* LO buffer; sets the switch gates' DC level from its switch replica (V_GB)
xlobuf LOP LON LOGP LOGN VBN VDD VSS        bmx_lobuf
* transconductor, switching pair, loads
xcore  VDD VSS RF VBG VBP LOGP LOGN IFP_C IFN_C bmx_core
* AC-coupled source followers, one a side
xsfp   IFP_C IFP VSFB VBN VDD VSS           bmx_sf
xsfn   IFN_C IFN VSFB VBN VDD VSS           bmx_sf
* the wires between the drawn blocks, which no drawn level holds
xwires LOGP LOGN IFP_C IFN_C VBG VSS         bmx_wires
.ends bmx_top

* Wire loads of the top level's wires between the four drawn blocks (DR-23), the kit's cparasitic to VSS: each
* block's own wiring up to its ports comes from its extraction, and no layout of bmx_top exists yet, so these wires
* keep the estimates made when only the core was drawn (the whole length, a margin now that the blocks' ends are
* extracted). About 0.1 fF per um: a 1 um line on Metal2 or Metal3 over the field is 0.075 to 0.09 fF/um in the
* kit's Magic rules (12 to 18 aF/um2, 31 to 35 aF/um an edge), rounded up for crossings and neighbours.
* Floorplan assumed: the LO buffer right of the core, the followers' C_AC above its capacitor row, the bias below.
.subckt bmx_wires LOGP LOGN IFP_C IFN_C VBG VSS
* LOGP, LOGN: 38 um from the core's LO pins (Metal2, the switch column's right edge) to the core's right edge,
* about 40 um on to the buffer's C_LO and R_GB: 80 um
XC_WLOGP LOGP  VSS cparasitic C=8f
XC_WLOGN LOGN  VSS cparasitic C=8f
* IFP_C, IFN_C: from C_FP's and C_FN's plates at the core's top edge into the follower's C_AC, 64 um square
* above it, to its plate's near half: about 50 um each, the same both sides
XC_WIFP  IFP_C VSS cparasitic C=5f
XC_WIFN  IFN_C VSS cparasitic C=5f
* VBG: R_B's top terminal down the gap between C_C and the device column to the core's bottom edge (10 um),
* and about 50 um on to the bias's VBG filter: 60 um
XC_WVBG  VBG   VSS cparasitic C=6f
.ends bmx_wires

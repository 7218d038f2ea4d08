* bmx_top_sch: bmx_top with the core's schematic (bmx_core_sch), for the benches that probe the core's devices
* (headroom, nf): in the drawn and extracted bmx_core the devices are renumbered.
* Ports: VDD VSS IREF (100 uA reference current from the bench into this pin) RF (50 ohm source)
*        LOP LON (differential LO, 0 dBm per side into 50 ohm) IFP IFN (buffered differential IF).
* Inner nets that benches probe keep the architecture's names: VBN VBG VSFB LOGP LOGN IFP_C IFN_C,
* and inside xcore G and TAIL; inside xlobuf V_GB.
.include bmx_core_sch.spice
.include ../build/xschem/bmx_bias.spice
.include ../build/xschem/bmx_lobuf.spice
.include ../build/xschem/bmx_sf.spice

.subckt bmx_top_sch VDD VSS IREF RF LOP LON IFP IFN
* mirror of IREF: VBN for the sinks, filtered VBG for the transconductor, VSFB for the followers
xbias  IREF VBN VBG VSFB VDD VSS            bmx_bias
* LO buffer; sets the switch gates' DC level from its switch replica (V_GB)
xlobuf LOP LON LOGP LOGN VBN VDD VSS        bmx_lobuf
* transconductor, switching pair, loads
xcore  VDD VSS RF VBG LOGP LOGN IFP_C IFN_C bmx_core_sch
* AC-coupled source followers, one a side
xsfp   IFP_C IFP VSFB VBN VDD VSS           bmx_sf
xsfn   IFN_C IFN VSFB VBN VDD VSS           bmx_sf
.ends bmx_top_sch

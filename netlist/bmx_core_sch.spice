* bmx_core_sch: the core's schematic (its three xschem leaves) under its own name, for the benches that probe
* the core's devices (headroom, nf) once bmx_core itself is the drawn and extracted one, whose devices are renumbered.
.include ../build/xschem/bmx_gm.spice
.include ../build/xschem/bmx_sw.spice
.include ../build/xschem/bmx_load.spice

.subckt bmx_core_sch VDD VSS RF VBG LOGP LOGN IFP_C IFN_C
xgm   RF G TAIL VBG VSS           bmx_gm
xsw   IFP_C IFN_C LOGP LOGN TAIL VSS bmx_sw
xload VDD IFP_C IFN_C              bmx_load
.ends bmx_core_sch

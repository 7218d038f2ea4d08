* bmx_core_sch: the core's schematic (its xschem leaves) under its own name, for the schematic design target (mix_sch),
* which holds the schematic to its own figure while bmx_core itself is the drawn and extracted one.
.include ../build/xschem/bmx_gm.spice
.include ../build/xschem/bmx_sw.spice
.include ../build/xschem/bmx_load.spice
.include ../build/xschem/bmx_bleed.spice

.subckt bmx_core_sch VDD VSS RF VBG VBP LOGP LOGN IFP_C IFN_C
xgm   RF G TAIL VBG VSS           bmx_gm
xsw   IFP_C IFN_C LOGP LOGN TAIL VSS bmx_sw
xload VDD IFP_C IFN_C              bmx_load
xbl   VDD VBP TAIL                 bmx_bleed
.ends bmx_core_sch

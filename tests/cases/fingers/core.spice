* A small core for tests/test_fingers.py: transconductor, switch pair and loads as three leaves, the
* levels as in netlist/bmx_core.spice (inner nets G and TAIL, leaves included from their own files).
.include leaf_gm.spice
.include leaf_sw.spice
.include leaf_load.spice

.subckt tcore VDD VSS RF VBG LOGP LOGN OUTP OUTN
xgm   RF G TAIL VBG VSS          tgm
xsw   OUTP OUTN LOGP LOGN TAIL VSS tsw
xload VDD OUTP OUTN             tload
.ends tcore

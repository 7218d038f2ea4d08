* The core of core.spice with C_X drawn in the schematic as two capacitors side by side, one in the layout.
.include leaf_gm.spice
.include leaf_sw.spice

.subckt tload2 VDD OUTP OUTN
XR_LP VDD OUTP VDD rppd w=4e-6 l=3.84e-6 m=1 b=0
XR_LN VDD OUTN VDD rppd w=4e-6 l=3.84e-6 m=1 b=0
XC_X1 OUTP OUTN cap_cmim w=7e-6 l=7e-6 m=1
XC_X2 OUTN OUTP cap_cmim w=7e-6 l=7e-6 m=1
.ends

.subckt tcore VDD VSS RF VBG LOGP LOGN OUTP OUTN
xgm   RF G TAIL VBG VSS          tgm
xsw   OUTP OUTN LOGP LOGN TAIL VSS tsw
xload VDD OUTP OUTN             tload2
.ends tcore

* The core of core.spice with a PMOS bleeder from VDD into TAIL, a leaf of its own: its gate VBPF is an inner
* net of the leaf (filtered from VBP by R_F and C_D), unlabelled in the layout.
.include leaf_gm.spice
.include leaf_sw.spice
.include leaf_load.spice

.subckt tbleed TAIL VBP VDD VSS
XM_BL TAIL VBPF VDD VDD sg13_lv_pmos w=12u l=0.5u ng=3 m=1
XR_F VBP VBPF VSS rppd w=1e-6 l=20e-6 m=1 b=0
XC_D VBPF VDD cap_cmim w=10e-6 l=10e-6 m=1
.ends

.subckt tcore VDD VSS RF VBG VBP LOGP LOGN OUTP OUTN
xgm   RF G TAIL VBG VSS          tgm
xsw   OUTP OUTN LOGP LOGN TAIL VSS tsw
xload VDD OUTP OUTN             tload
xbl   TAIL VBP VDD VSS           tbleed
.ends tcore

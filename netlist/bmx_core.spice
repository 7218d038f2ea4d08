* bmx_core: the mixer core, drawn: transconductor, switching pair, loads and the bleeder into TAIL.
* Hand-written level above the xschem leaves (netlisted by make into build/xschem).
* Inner nets G (RF gate) and TAIL (the switches' common source) keep their names for the benches.
.include ../build/xschem/bmx_gm.spice
.include ../build/xschem/bmx_sw.spice
.include ../build/xschem/bmx_load.spice
.include ../build/xschem/bmx_bleed.spice

.subckt bmx_core VDD VSS RF VBG VBP LOGP LOGN IFP_C IFN_C
* RF current into TAIL: M_GM on C_C and R_B from VBG
xgm   RF G TAIL VBG VSS           bmx_gm
* LOGP high steers TAIL into IFP_C
xsw   IFP_C IFN_C LOGP LOGN TAIL VSS bmx_sw
* R_L and C_F per side to VDD
xload VDD IFP_C IFN_C              bmx_load
* k I_D from VDD into TAIL, past the switches and loads (VBP from bmx_bias)
xbl   VDD VBP TAIL                 bmx_bleed
.ends bmx_core

** a leaf as xschem netlists it
.subckt tgm RF G TAIL VBG VSS
*.PININFO RF:I G:B TAIL:B VBG:I VSS:B
XC_C RF G cap_cmim w=20e-6 l=20e-6 m=1
XR_B G VBG VSS rppd w=1e-6 l=5e-6 m=1 b=0
XM_GM TAIL G VSS VSS sg13_lv_nmos w=40u l=0.26u ng=10 m=1
.ends

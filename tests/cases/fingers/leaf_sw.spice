.subckt tsw OUTP OUTN LOGP LOGN TAIL VSS
XM_SWP OUTP LOGP TAIL VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XM_SWN OUTN LOGN TAIL VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
.ends

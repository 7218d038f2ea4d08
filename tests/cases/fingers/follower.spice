* a follower in its isolated p-well, bulk at its source: Magic extracts no device for the well
.subckt tsf IN OUT VBN VDD VSS
XC_AC G IN cap_cmim w=10e-6 l=10e-6 m=1
XM_SF VDD G OUT OUT sg13_lv_nmos w=20u l=0.26u ng=4 m=1
XD_ISO OUT VDD VSS isolbox l=10u w=10u
XM_SK OUT VBN VSS VSS sg13_lv_nmos w=10u l=0.26u ng=2 m=1
.ends

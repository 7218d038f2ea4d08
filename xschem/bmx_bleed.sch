v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bmx_bleed: a PMOS current source from VDD into TAIL, the bleeder.} -400 -340 0 0 0.3 0.3 {}
T {M_BL carries k = 0.37 of M_GM's current (1.2 mA at tt), which then flows past the switches and the loads: the loads
drop (1 - k) of what they would, and that room goes to the switch's V_DS at the IF trough (DR-18). Its reference is a
copy of M_GM on VBG (bmx_bias), so k holds over the corners and a seed's error in I_D is shared, not passed whole to the
switches (DR-29). Every RF current of M_GM still flows in the switches: (1 - k) I_D stays above the two-tone peak by
more than 30 % at ss_cold (DR-25); a larger k buys gain and margin and costs IIP3, about 0.1 dB per 0.01 (design notes H2).
W = 100 um in 20 fingers of 5 um, L = 0.5 um: 20 copies of the diode M_BP in bmx_bias (60 uA from the copy of M_GM).
Its noise is 0.11 of F_rf at tt (nf), within DR-28's budget.
L = 0.5 um for r_o: its V_SD (VDD - TAIL) differs from the diode's V_SG by up to 0.2 V. Its drain junction and C_gd load TAIL.
VBP is decoupled in bmx_bias (R_BP, C_BP). Bulk at VDD.} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -380 -160 0 0 {name=p1 lab=VDD}
C {ipin.sym} -380 -130 0 0 {name=p2 lab=VBP}
C {iopin.sym} -380 -100 0 0 {name=p3 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 0 {name=M_BL l=0.5u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -100 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} -80 -70 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} -80 -100 0 1 {name=l4 lab=VDD}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bmx_bleed: a PMOS current source from VDD into TAIL, the bleeder.} -400 -340 0 0 0.3 0.3 {}
T {M_BL carries k = 0.31 to 0.34 of M_GM's current (1.0 mA at tt), which then flows past the switches and the loads: the loads
drop (1 - k) of what they would, and that room goes to the switch's V_DS at the IF trough (DR-18). Every RF current
of M_GM still flows in the switches, so k is held where (1 - k) I_D less the crossing loss exceeds the two-tone peak
by 30 % at ss_cold (DR-25): P1dB about -15 dBm there on transistors (design notes).
W = 100 um in 20 fingers of 5 um, L = 0.5 um: 20 copies of the diode M_BP in bmx_bias (50 uA from IREF); V_ov 0.35 V at
tt, so g_m 5.5 mS, 0.17 of M_GM's (DR-28: at most 0.3), and V_SD - V_dsat = 0.62 V at tt, 1.2 V (0.3 V at 1.08 V).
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

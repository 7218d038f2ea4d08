v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bmx_bias: the reference mirror. IREF (100 uA from the bench) into one NMOS diode stack sets VBN (sinks), VBG (the
transconductor's gate through R_B), VSFB (the followers' gate level, from a follower-on-sink replica) and VBP (the
bleeder's gate, from a PMOS diode on a copy of M_GM on VBG). No DC current leaves on VBN, VBG, VSFB or VBP.} -400 -460 0 0 0.3 0.3 {}
T {M_DA over M_DB: the diode, 5 over 4 fingers of 4 um at L = 0.26 um in series, 9.4 um2 of gate (4.5 times a 2-finger diode), so a
seed moves M_GM's current a third as much (DR-29). The stack runs at the V_GS of a 2-finger device of M_GM's finger and L (within
+2 / -3 % over the corners, lowest at ff_hot), so M_GM (67 fingers, 2 more for that), the LO tail and the sinks copy it by finger count.
R_N, C_N: rppd 1 x 3.6 um (1 kohm) and cap_cmim 36 x 36 um (1.9 pF) from the diode's gate to VBN: IREF and VBN are two
ports, and the LO tail's 2 LO kick on VBN (45 ohm there at 1.8 GHz) is kept off the diode node that feeds VBG.
R_F, C_G: rppd 0.5 x 77 um (40 kohm) and cap_cmim 52 x 52 um (4.1 pF) from the diode's gate to VBG: a 1 MHz low-pass,
its own net, so the LO tail's 2 LO kick on VBN (path 2) reaches VBG 72 dB down. No DC current: VBG = V_GS of M_D.
VSFB replica (DR-13): a 1/25 copy of one follower on a 1/25 copy of its sink, hung from VDD through R_T. VR is then the
real OUT's DC level (VSFB - V_GS,sf) and M_SKR runs at the real sink's own V_DS, so its current is the sink's over 25.
VSFB = VDD - I(M_SKR) x R_T: the sink gets all of VDD but V_GS,sf and 0.14 V. A ground-referenced replica (VSFB =
V_GS,sf + a fixed level) was tried and dropped: it lowers the sink's V_DS at 1.32 V, and IIP3 fell up to 0.9 dB
(design notes); the sink's V_DS above its V_dsat, not a fixed level, is what IIP3 wants.
M_SFR: W = 12.8 um in 4 fingers, L = 0.26 um (1/25 of M_SF: its current density at the sink's current over 25),
diode-connected, in its own isolbox D_ISR with bulk at its source VR, as M_SF: V_GS 10 to 14 mV above the real follower's (its V_DS is V_GS, not VDD - OUT).
M_SKR: 1 finger of 4 um, L = 0.26 um on VBN: one of the sink's 25 fingers at the sink's V_DS: 48 to 62 uA.
R_T: rppd 1 x 10.5 um (2.7 kohm) from VDD: 0.13 to 0.17 V, the least drop that leaves the sink 80 mV above its V_dsat
under both IIP3 tones at ss, 1.08 V, -40 C (the lowest OUT: V_GS,sf highest); rppd runs 10 % high there, which the
drop was sized with. The followers stay saturated: V_DS - V_dsat >= 0.136 V at the output's peak, both IIP3 tones,
ff_hot at 1.32 V (least: V_GS,sf lowest), with the sink >= 0.10 V above its V_dsat at ss_cold, 1.08 V (iip3).
C_SFB: cap_cmim 36 x 36 um (1.9 pF) from VSFB to VDD: VSFB follows VDD, and the two R_AC's common-mode leakage is filtered.
M_BC1 to M_BC3: the bleeder's reference, a copy of M_GM on VBG, three levels of 4 fingers of 4 um at L = 0.26 um in series
(12.5 um2): about 60 uA, 1/53 of M_GM's current within 1 % over the corners, so the bleeder takes a fixed share of I_D and a seed's
error in I_D no longer lands whole in the switches (DR-29). M_BP: PMOS diode, 1 finger of 5 um, L = 0.5 um: the finger and L of
the bleeder M_BL (20 fingers) in bmx_bleed, which carries 20 x 60 uA: 1.2 mA at tt, k = 0.37 of I_D.
R_BP, C_BP: rppd 0.5 x 20 um (10 kohm) and cap_cmim 30 x 30 um (1.4 pF) to VDD: the bleeder's gate decoupled, a 10 MHz
low-pass, so the diode's and M_BN's noise reaches TAIL 40 dB down at 1 GHz (DR-28).
Budget: 100 uA + 55 uA + 60 uA = 0.21 mA at tt, 0.22 mA at most (limit 0.25 mA).} -400 -420 0 0 0.2 0.2 {}
C {ipin.sym} -380 -160 0 0 {name=p1 lab=IREF}
C {opin.sym} -380 -130 0 0 {name=p2 lab=VBN}
C {opin.sym} -380 -100 0 0 {name=p3 lab=VBG}
C {opin.sym} -380 -70 0 0 {name=p4 lab=VSFB}
C {opin.sym} -380 -55 0 0 {name=p7 lab=VBP}
C {iopin.sym} -380 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -380 -10 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -160 0 0 {name=M_DA l=0.26u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -190 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -220 -160 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} -180 -130 0 1 {name=l40 lab=DM}
C {lab_pin.sym} -180 -160 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -60 0 0 {name=M_DB l=0.26u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -90 0 1 {name=l41 lab=DM}
C {lab_pin.sym} -220 -60 0 0 {name=l42 lab=IREF}
C {lab_pin.sym} -180 -30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 -60 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=R_N w=1e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -130 0 1 {name=l5 lab=IREF}
C {lab_pin.sym} -100 -70 0 1 {name=l6 lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C_N model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l7 lab=VBN}
C {lab_pin.sym} 0 -70 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=R_F w=0.5e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -130 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} 100 -70 0 1 {name=l10 lab=VBG}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C_G model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=l11 lab=VBG}
C {lab_pin.sym} 200 -70 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 100 0 0 {name=R_T w=1e-6 l=10.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 70 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -200 130 0 1 {name=l14 lab=VSFB}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=M_SFR l=0.26u w=12.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l15 lab=VSFB}
C {lab_pin.sym} -120 100 0 0 {name=l16 lab=VSFB}
C {lab_pin.sym} -80 130 0 1 {name=l17 lab=VR}
C {lab_pin.sym} -80 100 0 1 {name=l18 lab=VR}
C {sg13g2_pr/isolbox.sym} 0 100 0 0 {name=D_ISR model=isolbox l=8u w=8u spiceprefix=X}
C {lab_pin.sym} 0 40 0 1 {name=l19 lab=VR}
C {lab_pin.sym} 0 100 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 0 160 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M_SKR l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l22 lab=VR}
C {lab_pin.sym} 80 100 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 120 130 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C_SFB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 1 {name=l26 lab=VSFB}
C {lab_pin.sym} 200 130 0 1 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M_BC1 l=0.26u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l28 lab=VBPD}
C {lab_pin.sym} 280 60 0 0 {name=l29 lab=VBG}
C {lab_pin.sym} 320 90 0 1 {name=l44 lab=BC1}
C {lab_pin.sym} 320 60 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=M_BC2 l=0.26u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l45 lab=BC1}
C {lab_pin.sym} 280 160 0 0 {name=l46 lab=VBG}
C {lab_pin.sym} 320 190 0 1 {name=l47 lab=BC2}
C {lab_pin.sym} 320 160 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=M_BC3 l=0.26u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l49 lab=BC2}
C {lab_pin.sym} 280 260 0 0 {name=l50 lab=VBG}
C {lab_pin.sym} 320 290 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 320 260 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M_BP l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l33 lab=VBPD}
C {lab_pin.sym} 420 130 0 1 {name=l34 lab=VBPD}
C {lab_pin.sym} 420 100 0 1 {name=l35 lab=VDD}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=R_BP w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 1 {name=l36 lab=VBPD}
C {lab_pin.sym} 500 130 0 1 {name=l37 lab=VBP}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C_BP model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l38 lab=VBP}
C {lab_pin.sym} 600 130 0 1 {name=l39 lab=VDD}

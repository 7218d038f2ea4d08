v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bmx_sf: the AC-coupled IF source follower, one per side. IN is the IF node (IFP_C or IFN_C); OUT drives the
product's 2 kohm differential load (1 kohm || 0.3 pF per side). The gate's DC level is VSFB, set in bmx_bias.} -400 -420 0 0 0.3 0.3 {}
T {M_SF: W = 320 um in 80 fingers of 4 um, L = 0.26 um: 4 uA/um at 1.3 mA, near weak inversion (gm/Id about 17, gm 22 mS);
wider buys little A_sf (its own r_o grows with W) and costs input capacitance, so H_AC: 320 um is the flat optimum of
A_sf * H_AC. L = 0.26 um, not 0.13 um: lower V_T (0.33 V against 0.44 V at 27 C, sink headroom) and a higher r_o at equal
input capacitance. 83 um2 of gate (offset). Drawn in the kit's isolated p-well (isolbox D_ISO), bulk on source: no
body effect, and C_gs and C_gb are bootstrapped, so the input capacitance is mostly C_gd (0.18 pF at the gate).
M_SK: W = 100 um in 25 fingers of 4 um, L = 0.26 um: the density, L and finger of the bias diode on VBN (12.5 x 100 uA);
its V_DS is OUT's level, VDD - 0.15 V - V_GS,sf from the VSFB replica in bmx_bias (DR-13): 0.47 to 0.87 V, so 1.38 mA at
tt, 1.20 (ss_cold, 1.08 V) to 1.56 mA (ff_hot, 1.32 V) (bias_sf_check). 25 fingers, not 24: with the replica's higher OUT
the follower's own V_DS is 0.06 V lower, and 24 fingers cost up to 0.011 dB of gain at 1.32 V; 26 um2 of gate (offset).
Its r_o (about 1.5 kohm) is the follower's main loss after the load: it caps A_sf near 0.89 (-1.0 dB).
C_AC: cap_cmim 64 x 64 um, 6.1 pF: against the 0.18 pF input, -0.25 dB. Top plate (c0) on the gate, so the
bottom plate's substrate parasitic loads the low-impedance IF node, not the high-impedance gate.
R_AC: rppd 0.5 x 58 um, 30 kohm: across the IF node's 270 ohm, -0.08 dB; with C_AC a 0.9 MHz high-pass (tau 0.19 us);
no DC current (gate only), so neither its tolerance nor its mismatch moves the gate level.
D_ISO: isolbox 16 x 24 um around M_SF (four rows of 20 fingers); isosub on OUT, nwell on VDD, substrate on VSS.} -400 -380 0 0 0.2 0.2 {}
C {ipin.sym} -380 -160 0 0 {name=p1 lab=IN}
C {opin.sym} -380 -130 0 0 {name=p2 lab=OUT}
C {ipin.sym} -380 -100 0 0 {name=p3 lab=VSFB}
C {ipin.sym} -380 -70 0 0 {name=p4 lab=VBN}
C {iopin.sym} -380 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -380 -10 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=C_AC model=cap_cmim w=64e-6 l=64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 1 {name=l1 lab=G}
C {lab_pin.sym} -200 -70 0 1 {name=l2 lab=IN}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=R_AC w=0.5e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -130 0 1 {name=l3 lab=G}
C {lab_pin.sym} -100 -70 0 1 {name=l4 lab=VSFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M_SF l=0.26u w=320u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=G}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=OUT}
C {sg13g2_pr/isolbox.sym} 300 -100 0 0 {name=D_ISO model=isolbox l=24u w=16u spiceprefix=X}
C {lab_pin.sym} 300 -160 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 300 -100 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 300 -40 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M_SK l=0.26u w=100u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l12 lab=OUT}
C {lab_pin.sym} 80 100 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 120 130 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l15 lab=VSS}

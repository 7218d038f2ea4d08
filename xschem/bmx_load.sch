v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bmx_load: rppd loads with cap_cmim IF filtering, one per side, to VDD.} -400 -380 0 0 0.3 0.3 {}
T {R_L: rppd 4 x 4.38 um, 303 ohm at tt: the bleeder in bmx_bleed takes k = 0.36 of I_D past the switches, so
each load carries (1 - k) I_D / 2, about 1.0 mA, and drops 0.30 V at tt (0.40 V before the bleeder) with R_L 13 % up: the
rest of the bleeder's room went to the switch's headroom at the IF trough (design notes, B4, G1, H1). 4 um wide for matching and current.
C_F: cap_cmim per side to VDD, 25.1 x 25.1 um, and C_X across, 19.8 x 19.8 um: with R_L, the pole sits at 223 to 229 MHz at tt, 1.32 to 1.08 V (nf);
with the switch drain, the follower's input (0.18 pF) and the wire, the pole takes LO, 2 LO and the RF feedthrough
down, common mode (C_F) and differential (C_X and C_F) alike (DR-3, DR-16).
IFP_C and IFN_C wiring comes from the drawn core's extraction. The block has no VSS port (architecture), so
the rppd bodies return to VDD, an AC ground like VSS; drawn, they sit on the core's substrate (VSS).} -400 -340 0 0 0.2 0.2 {}
C {iopin.sym} -380 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -130 0 0 {name=p2 lab=OUTP}
C {iopin.sym} -380 -100 0 0 {name=p3 lab=OUTN}
C {sg13g2_pr/rppd.sym} -200 -100 0 0 {name=R_LP w=4e-6 l=4.38e-6 model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -200 -70 0 1 {name=l2 lab=OUTP}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=R_LN w=4e-6 l=4.38e-6 model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -130 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -100 -70 0 1 {name=l4 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C_FP model=cap_cmim w=25.1e-6 l=25.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 0 -70 0 1 {name=l6 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=C_FN model=cap_cmim w=25.1e-6 l=25.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 100 -70 0 1 {name=l8 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=C_X model=cap_cmim w=19.8e-6 l=19.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 400 -70 0 1 {name=l14 lab=OUTN}

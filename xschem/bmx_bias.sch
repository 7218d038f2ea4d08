v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bmx_bias: the reference mirror. IREF (100 uA from the bench) into one NMOS diode sets VBN (sinks), VBG (the
transconductor's gate through R_B) and VSFB (the followers' gate level). No DC current leaves on VBN, VBG or VSFB.} -400 -420 0 0 0.3 0.3 {}
T {M_D: W = 8 um in 2 fingers of 4 um, L = 0.26 um: 12.5 uA/um, the density, L and finger of M_GM (65 fingers against 2), of the LO
buffer's tail and of the follower sinks, so each copies its current by finger count (DR-8: L = 0.26 um).
R_N, C_N: rppd 1 x 3.6 um (1 kohm) and cap_cmim 36 x 36 um (1.9 pF) from the diode's gate to VBN: IREF and VBN are two
ports, and the LO tail's 2 LO kick on VBN (45 ohm there at 1.8 GHz) is kept off the diode node that feeds VBG.
R_F, C_G: rppd 0.5 x 77 um (40 kohm) and cap_cmim 52 x 52 um (4.1 pF) from the diode's gate to VBG: a 1 MHz low-pass,
its own net, so the LO tail's 2 LO kick on VBN (path 2) reaches VBG 72 dB down. No DC current: VBG = V_GS of M_D.
M_SFB: W = 4 um, 1 finger, L = 0.26 um on VBN: 50 uA by density, 62 uA at its V_DS of about 0.97 V.
R_SFB: rppd 1 x 14 um (3.7 kohm) from VDD: VSFB = VDD - 0.23 V at tt; the drop follows the bench's reference current
and the sheet (+-10 %), not V_T, and VSFB follows VDD as the IF node does. C_SFB: cap_cmim 36 x 36 um to VDD.
Budget: 100 uA + 62 uA = 0.16 mA (limit 0.25 mA).} -400 -380 0 0 0.2 0.2 {}
C {ipin.sym} -380 -160 0 0 {name=p1 lab=IREF}
C {opin.sym} -380 -130 0 0 {name=p2 lab=VBN}
C {opin.sym} -380 -100 0 0 {name=p3 lab=VBG}
C {opin.sym} -380 -70 0 0 {name=p4 lab=VSFB}
C {iopin.sym} -380 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -380 -10 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=M_D l=0.26u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -220 -100 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} -180 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 -100 0 1 {name=l4 lab=VSS}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M_SFB l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l13 lab=VSFB}
C {lab_pin.sym} -220 100 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} -180 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} -100 100 0 0 {name=R_SFB w=1e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -100 130 0 1 {name=l18 lab=VSFB}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C_SFB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l19 lab=VSFB}
C {lab_pin.sym} 0 130 0 1 {name=l20 lab=VDD}

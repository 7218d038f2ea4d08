v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bmx_lobuf: LO buffer (50 ohm terminated inputs, NMOS pair, rppd loads) and the switch gate bias V_GB.} -400 -1040 0 0 0.3 0.3 {}
T {LOP/LON are terminated in 50 ohm rppd to VSS and coupled through C_IN to the pair's gates LIP/LIN, which sit at
VIB (rppd divider from VDD, C_IB) through R_BP/R_BN.
The pair M_P/M_N on the tail M_T (VBN from bmx_bias) switches its tail current between the 250 ohm loads;
C_LO couples the drains to the switch gates LOGP/LOGN, whose DC level is V_GB through R_GB.
V_GB is the switch replica: V_GB = VRT + I_R R_X + V_GS of M_R, a copy of the switch at its crossing density.
M_RS on VBN sets I_R (about 40 uA, in proportion to I_D); the PMOS mirror M_P1/M_P2 feeds it to M_R. M_RC, a copy
of M_R on V_GB, holds M_RS's drain at VRX, I_R R_X above VRT, so M_RS and M_S2 see nearly one V_DS and
I(M_S2)/I(M_RS) is their width ratio, 1.5, at every corner and supply: the follower M_F carries a set third of the
branch (0.29 at the least, DR-17, DR-27).
VRT = VBN - V_GS,F follows M_GM's V_ov; R_X adds a fixed I_R R_X, so M_F can run dense enough that VRT's
temperature slope is that of M_GM's V_dsat (with a 420 um M_F deep in weak inversion VRT rose 0.10 V from -40 to 105 C).
TAIL at the LO crossing then sits 74 to 83 mV above M_GM's V_dsat at 1.08 V, and moves 23 to 33 mV from 1.08 to
1.32 V (design notes).
LOGP is in phase with LOP (it is M_N's drain).} -400 -1000 0 0 0.2 0.2 {}
C {ipin.sym} -380 -760 0 0 {name=p1 lab=LOP}
C {ipin.sym} -380 -730 0 0 {name=p2 lab=LON}
C {opin.sym} -380 -700 0 0 {name=p3 lab=LOGP}
C {opin.sym} -380 -670 0 0 {name=p4 lab=LOGN}
C {ipin.sym} -380 -640 0 0 {name=p5 lab=VBN}
C {iopin.sym} -380 -610 0 0 {name=p6 lab=VDD}
C {iopin.sym} -380 -580 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} -100 -760 0 0 {name=R_TP w=4u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -790 0 1 {name=l1 lab=LOP}
C {lab_pin.sym} -100 -730 0 1 {name=l2 lab=VSS}
T {50.0 ohm termination to VSS (17.5 ohm heads + 32.5 ohm body, minimum L); the LO source sits at 0 V, so no DC flows} -40 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -640 0 0 {name=R_TN w=4u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -670 0 1 {name=l3 lab=LON}
C {lab_pin.sym} -100 -610 0 1 {name=l4 lab=VSS}
T {as R_TP} -40 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -520 0 0 {name=C_INP model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -550 0 1 {name=l5 lab=LIP}
C {lab_pin.sym} -100 -490 0 1 {name=l6 lab=LOP}
T {4.0 pF against the pair's gate, about 0.13 pF at the LO: LIP gets 0.97 of LOP, what the former series input
delivered (2 pF: 0.94 and a wider crossing, 3 pF: 0.96); the bottom plate on LOP keeps its 28 fF off the gate} -40 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -400 0 0 {name=C_INN model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -430 0 1 {name=l7 lab=LIN}
C {lab_pin.sym} -100 -370 0 1 {name=l8 lab=LON}
T {as C_INP} -40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -760 0 0 {name=R_BP w=0.5u l=36.36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -790 0 1 {name=l75 lab=VIB}
C {lab_pin.sym} 400 -730 0 1 {name=l76 lab=LIP}
T {18.75 k, half the divider's unit: the gate's bias only, no DC; C_IN shunts its noise into the 25 ohm source} 460 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -640 0 0 {name=R_BN w=0.5u l=36.36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -670 0 1 {name=l77 lab=VIB}
C {lab_pin.sym} 400 -610 0 1 {name=l78 lab=LIN}
T {as R_BP} 460 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -280 0 0 {name=R_IB1 w=0.5u l=72.71u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -310 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -100 -250 0 1 {name=l10 lab=VIB}
T {37.5 k: VIB = 3/4 VDD = 0.90 V at 1.2 V, 8 uA; tail V_DS about 0.36 V} -40 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -160 0 0 {name=R_IB2 w=0.5u l=72.71u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -190 0 1 {name=l11 lab=VIB}
C {lab_pin.sym} -100 -130 0 1 {name=l12 lab=DIV1}
T {the lower leg, three 37.5 k units in series, drawn beside R_IB1 as one snake} -40 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -280 0 0 {name=R_IB3 w=0.5u l=72.71u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -310 0 1 {name=l79 lab=DIV1}
C {lab_pin.sym} 400 -250 0 1 {name=l80 lab=DIV2}
C {sg13g2_pr/rppd.sym} 400 -160 0 0 {name=R_IB4 w=0.5u l=72.71u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -190 0 1 {name=l81 lab=DIV2}
C {lab_pin.sym} 400 -130 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 -40 0 0 {name=C_IB model=cap_cmim w=9u l=74u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -70 0 1 {name=l13 lab=VIB}
C {lab_pin.sym} -100 -10 0 1 {name=l14 lab=VSS}
T {1.0 pF on VIB, 9 x 74 um beside the divider: R_B with C_IN already filters the gates from 2 MHz, so VIB needs little} -40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -760 0 0 {name=M_P l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -790 0 1 {name=l15 lab=DN}
C {lab_pin.sym} 880 -760 0 0 {name=l16 lab=LIP}
C {lab_pin.sym} 920 -730 0 1 {name=l17 lab=SRC}
C {lab_pin.sym} 920 -760 0 1 {name=l18 lab=VSS}
T {100u/0.13u, 20 fingers of 5 um: 9 uA/um at the crossing, a narrow steering window;
wider adds drain capacitance (best crossing share found from 60u to 160u)} 960 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -640 0 0 {name=M_N l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -670 0 1 {name=l19 lab=DP}
C {lab_pin.sym} 880 -640 0 0 {name=l20 lab=LIN}
C {lab_pin.sym} 920 -610 0 1 {name=l21 lab=SRC}
C {lab_pin.sym} 920 -640 0 1 {name=l22 lab=VSS}
T {as M_P; its drain DP drives LOGP} 960 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -520 0 0 {name=M_T l=0.26u w=144u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -550 0 1 {name=l23 lab=SRC}
C {lab_pin.sym} 880 -520 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 920 -490 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 920 -520 0 1 {name=l26 lab=VSS}
T {144u/0.26u = 18x the 8u bias diode: 1.87 mA at V_DS 0.36 V (2.0 mA block total
with replica and divider); L = 0.26 um as the bias diode} 960 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -400 0 0 {name=R_LP w=6u l=5.505u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -430 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 900 -370 0 1 {name=l28 lab=DP}
T {250 ohm (DR-2 ceiling): 1.87 mA x 250 = 0.47 V p-p per side; 6 um wide for current density} 960 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -280 0 0 {name=R_LN w=6u l=5.505u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -310 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 900 -250 0 1 {name=l30 lab=DN}
T {as R_LP} 960 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -160 0 0 {name=C_LOP model=cap_cmim w=43.95u l=43.95u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -190 0 1 {name=l31 lab=DP}
C {lab_pin.sym} 900 -130 0 1 {name=l32 lab=LOGP}
T {2.9 pF against about 0.15 pF of switch gate: 95 % of the drain swing reaches LOGP; 0.1 pF under 3.0 pF
keeps the gate swing below the old series input's at every corner, as the new input drives the pair as hard} 960 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -40 0 0 {name=C_LON model=cap_cmim w=43.95u l=43.95u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -70 0 1 {name=l33 lab=DN}
C {lab_pin.sym} 900 -10 0 1 {name=l34 lab=LOGN}
T {as C_LOP} 960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 -760 0 0 {name=R_GBP w=0.5u l=6.54u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -790 0 1 {name=l35 lab=V_GB}
C {lab_pin.sym} 1900 -730 0 1 {name=l36 lab=LOGP}
T {3.5 k: with C_LO the gate high-pass sits at 16 MHz (tau 10.2 ns)} 1960 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 -640 0 0 {name=R_GBN w=0.5u l=6.54u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -670 0 1 {name=l37 lab=V_GB}
C {lab_pin.sym} 1900 -610 0 1 {name=l38 lab=LOGN}
T {as R_GBP} 1960 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -300 0 0 {name=M_RS l=0.52u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l39 lab=NRS}
C {lab_pin.sym} 2380 -300 0 0 {name=l40 lab=VBN}
C {lab_pin.sym} 2420 -270 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2420 -300 0 1 {name=l42 lab=VSS}
T {I_R: 2 fingers of 2 um at L = 0.52 um on VBN, 40 uA at tt; twice the old gate area (spread), the ratio to M_S2 is what counts} 2460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=M_RC l=0.13u w=9.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l65 lab=NR}
C {lab_pin.sym} 2380 -400 0 0 {name=l66 lab=V_GB}
C {lab_pin.sym} 2420 -370 0 1 {name=l67 lab=NRS}
C {lab_pin.sym} 2420 -400 0 1 {name=l68 lab=VSS}
T {cascode: a copy of M_R at I_R on V_GB, so its source NRS sits at VRX (M_R's source): M_RS runs at M_S2's V_DS plus I_R R_X} 2460 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=M_P1 l=2u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 2380 -500 0 0 {name=l44 lab=NR}
C {lab_pin.sym} 2420 -470 0 1 {name=l45 lab=NR}
C {lab_pin.sym} 2420 -500 0 1 {name=l46 lab=VDD}
T {PMOS mirror: 2 um long for output resistance, 24 um wide for a low V_dsat: M_P2 keeps
saturated with 0.3 V across it (VDD - V_GB at 1.08 V, ss_cold)} 2460 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -500 0 0 {name=M_P2 l=2u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -530 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1880 -500 0 0 {name=l50 lab=NR}
C {lab_pin.sym} 1920 -470 0 1 {name=l51 lab=V_GB}
C {lab_pin.sym} 1920 -500 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -400 0 0 {name=M_R l=0.13u w=9.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 1 {name=l53 lab=V_GB}
C {lab_pin.sym} 1880 -400 0 0 {name=l54 lab=V_GB}
C {lab_pin.sym} 1920 -370 0 1 {name=l55 lab=VRX}
C {lab_pin.sym} 1920 -400 0 1 {name=l56 lab=VSS}
T {switch replica: 9.3 um of bmx_sw's 240 um at I_R, the switch's density at a crossing with the bleeder:
(1 - k) I_D / 2 over 240 um, k about 0.3 (DR-26); bulk at VSS, as the switch} 1960 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=M_F l=0.26u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2380 -100 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 2420 -70 0 1 {name=l59 lab=VRT}
C {lab_pin.sym} 2420 -100 0 1 {name=l60 lab=VRT}
T {follower: 60 um in 12 fingers, 20 uA (a third of M_S2's current), bulk at its source in the isolbox D_ISF:
no body effect, so VRT sits 0.18 (ss_cold) to 0.27 V (ff_hot) with M_F only moderately weak (a gentler slope)} 2460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 -400 0 0 {name=R_X w=1u l=4.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -430 0 1 {name=l69 lab=VRX}
C {lab_pin.sym} 2900 -370 0 1 {name=l70 lab=VRT}
T {1.4 kohm: I_R R_X = 55 mV at tt, the TAIL target's fixed part} 2960 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -280 0 0 {name=M_S2 l=0.52u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -310 0 1 {name=l61 lab=VRT}
C {lab_pin.sym} 1880 -280 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 1920 -250 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1920 -280 0 1 {name=l64 lab=VSS}
T {sink of VRT: 3 fingers of 2 um at L = 0.52 um on VBN, 1.5 x M_RS: 60 uA = I_R + I_F, I_F a third of it} 1960 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 2900 -100 0 0 {name=D_ISF model=isolbox l=10u w=10u spiceprefix=X}
C {lab_pin.sym} 2900 -160 0 1 {name=l71 lab=VRT}
C {lab_pin.sym} 2900 -100 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 2900 -40 0 1 {name=l73 lab=VSS}
T {isolated p-well of M_F, 10 x 10 um; isosub on VRT, nwell on VDD} 2960 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -160 0 0 {name=C_GB model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -190 0 1 {name=l47 lab=V_GB}
C {lab_pin.sym} 1900 -130 0 1 {name=l48 lab=VSS}
T {2.4 pF decouples V_GB (1 k source, M_R): the gates' common mode at 2 LO} 1960 -180 0 0 0.2 0.2 {}

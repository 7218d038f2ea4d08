v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bmx_sw: the NMOS switching pair that commutates I_D between the two loads.} -400 -340 0 0 0.3 0.3 {}
T {W = 240 um in 48 fingers of 5 um at L = 0.13 um: about 6 uA/um at the crossing (I_D/2 each), near weak
inversion, so V_ov at the crossing is small and the conducting switch keeps V_DS above V_ov at the IF trough
(widened from 80 um for that headroom at 1.08 V, DR-11: design notes; the gain rose 0.3 dB with it).
Minimum L: least C_gs on the LO buffer and the fastest crossing. Bulk at VSS (TAIL is 0.23 V up at tt).
Junction areas: the kit's subcircuit computes as/ad/ps/pd from W and ng when none are given.
LOGP, LOGN and TAIL wiring comes from the drawn core's extraction (layout/bmx_core.tcl).} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -380 -160 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -380 -130 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -380 -100 0 0 {name=p3 lab=LOGP}
C {ipin.sym} -380 -70 0 0 {name=p4 lab=LOGN}
C {iopin.sym} -380 -40 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -380 -10 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=M_SWP l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -120 -100 0 0 {name=l2 lab=LOGP}
C {lab_pin.sym} -80 -70 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} -80 -100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M_SWN l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=LOGN}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VSS}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bmx_gm: the common-source NMOS transconductor. RF enters through C_C; the gate is biased from VBG through R_B.} -400 -380 0 0 0.3 0.3 {}
T {M_GM: W = 268 um in 67 fingers of 4 um, L = 0.26 um: 11.5 uA/um at 3.1 mA, gm/Id about 11 at tt (a dc sweep of the
kit's device at L = 0.26 um). L = 0.26 um, twice the minimum, against the mirror's V_DS error (DR-8): M_GM sits at TAIL
(0.23 to 0.36 V at tt) and its bias diode stack (same L and finger) at V_GS = 0.47 V, which costs 8 % of current, and the
stack runs 3 % low at ff_hot, so 67 fingers against a 2-finger equivalent, not 60; I_D spreads 3.0 to 3.3 mA over the
corners and supply ends (bias_block), about +-5 % of 3.17 mA. Bulk and source at VSS.
C_C: 52 x 52 um cap_cmim, 4.1 pF: 39 ohm at 1 GHz in series with the gate, small against the gate network.
R_B: rppd 1 x 7.7 um, 2 kohm: the gate's DC path to VBG; far above the 50 ohm source, so its noise at G stays small
and the 50 ohm source's open-circuit voltage reaches G. G's wiring comes from the drawn core's extraction (layout/bmx_core.tcl).
Junction areas: the kit's subcircuit computes as/ad/ps/pd from W and ng when none are given.} -400 -340 0 0 0.2 0.2 {}
C {ipin.sym} -380 -160 0 0 {name=p1 lab=RF}
C {iopin.sym} -380 -130 0 0 {name=p2 lab=G}
C {iopin.sym} -380 -100 0 0 {name=p3 lab=TAIL}
C {ipin.sym} -380 -70 0 0 {name=p4 lab=VBG}
C {iopin.sym} -380 -40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=C_C model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 1 {name=l1 lab=RF}
C {lab_pin.sym} -200 -70 0 1 {name=l2 lab=G}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=R_B w=1e-6 l=7.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -130 0 1 {name=l3 lab=G}
C {lab_pin.sym} -100 -70 0 1 {name=l4 lab=VBG}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M_GM l=0.26u w=268u ng=67 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=G}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VSS}

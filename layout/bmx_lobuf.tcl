# bmx_lobuf: the drawn LO buffer and its switch replica (xschem/bmx_lobuf.sch) for IHP SG13G2, from the kit's Magic generators.
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bmx_lobuf.tcl
# Writes build/layout/bmx_lobuf.gds (EXTBlock over the rppd bodies is added afterwards by layout/extblock.py).
#
# Floorplan (x right, y up; um), the core to the left:
#   left     C_LOP above C_LON, mirrored about the pair's axis; LOGP, LOGN on their Metal5 plates at the left edge;
#            R_GBP, R_GBN between them, V_GB at their joint on the axis: the two gate nets are mirror images
#   replica  beside the devices they copy, in the same orientation: M_P2 M_P1 (PMOS, one n-well) over the NR and
#            V_GB lines, M_R M_RC beside the pair, M_S2 M_RS beside the tail, R_X between; M_F below in its
#            isolated p-well (nBuLay, n-well ring on VDD, p-tap on VRT); C_GB below that
#   column   from the bottom: VBN line (Metal2), tail row (tap | dummy | M_T | dummy | tap), LIN line, the pair
#            as A B B A with end dummies (A = M_P, gate on top; B = M_N, gate below), LIP line, DP and DN lines
#            (Metal3), R_LP/R_LN row D P N P N D, VDD bar
#   right    C_INN below C_INP, mirrored about the axis, LIP and LIN into their TopMetal1 top plates from the
#            column; R_TP over R_TN in the gap between them on the VSS line along the axis, LOP and LON up (down)
#            into the Metal5 bottom plates; beyond the capacitors the divider R_IB4 R_IB3 R_IB2 R_IB1 (one 37.5 k
#            unit each, a snake of separate devices), R_BP over R_BN, the VIB line and C_IB
# Straps: source/drain on Metal3 through the generators' Metal2 strips, risers on Metal4, the drains to the
# C_LO top plates on TopMetal1, bottom plates on Metal5; VSS on the riser right of the column and the axis line.

# ---- sizes: follow xschem/bmx_lobuf.sch ----
set p_w   5.0     ;# M_P, M_N finger width (100 um / 20)
set p_l   0.13    ;# minimum length: a narrow steering window
set p_nf  20      ;# fingers per device, split in two halves for A B B A
set t_w   4.8     ;# M_T finger width (144 um / 30)
set t_l   0.26    ;# M_T length, as the bias diode
set t_nf  30
set rs_w  2.0     ;# M_RS finger width (4 um / 2), L as M_S2
set rs_nf 2
set s2_w  2.0     ;# M_S2 finger width (6 um / 3): 1.5 x M_RS, drawn beside it
set s2_nf 3
set rs_l  0.52
set r_w   9.3     ;# M_R, M_RC: one finger each, switch density
set r_l   0.13
set pm_w  12.0    ;# M_P1, M_P2 finger width (24 um / 2)
set pm_l  2.0
set pm_nf 2
set f_w   5.0     ;# M_F finger width (60 um / 12)
set f_l   0.26
set f_nf  12
set rl_w  6.0     ;# R_LP, R_LN width (250 ohm)
set rl_l  5.505
set rl_seg 2      ;# parallel segments per load, interleaved P N P N between end dummies
set rt_w  4.0     ;# R_TP, R_TN (50 ohm)
set rt_l  0.5
set rb_l  36.36   ;# R_BP, R_BN (18.75 kohm), w as the divider's
set rgb_w 0.5     ;# R_GBP, R_GBN (3.5 kohm)
set rgb_l 6.54
set rx_w  1.0     ;# R_X (1.4 kohm)
set rx_l  4.5
set rib_w 0.5     ;# R_IB1 to R_IB4, 37.5 kohm each
set rib_l 72.71
# cap_cmim: the generator clamps w and l to 30 um unless wmax/lmax are raised (every call below raises them)
set cin_w 51.6    ;# C_INP, C_INN, square (4.0 pF)
set clo_w 43.95   ;# C_LOP, C_LON, square (2.9 pF)
set cib_w 9.0     ;# C_IB, 9 x 74 um beside the divider
set cib_l 74.0
set cgb_w 40.0    ;# C_GB, square
set dum_nf 2      ;# fingers of each end dummy (MOS)
set tapw  0.6     ;# width of the tap columns beside the end dummies
set nbl_in 1.3    ;# nBuLay edge to active inside the isolated p-well (>= 1.24 um)

# the shared procedures (r, pin, dev, ptap, ntap, strap, evens, odds, rl_row, quad_gates)
source layout/procs.tcl
# via2 on every listed source/drain strip of a MOS row (strip 0 at x0 + off), under one Metal3 strap from xa to xb
proc strap_at {x0 off pitch strips y1 y2 xa xb} {
    foreach i $strips {
        set xc [expr {$x0 + $off + $i * $pitch}]
        r via2 [expr {$xc - 0.1}] [expr {$y1 + 0.1}] [expr {$xc + 0.1}] [expr {$y2 - 0.1}]
    }
    r m3 $xa $y1 $xb $y2
}
# a pad of every metal from lo to hi (1 = Metal1 .. 6 = TopMetal1) with the vias between them
proc vstack {lo hi x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4 m5 m6}
    set vias {via1 via2 via3 via4 via5}
    for {set k $lo} {$k <= $hi} {incr k} {
        r [lindex $metals [expr {$k - 1}]] $x1 $y1 $x2 $y2
        if {$k < $hi} {
            set d [expr {$k == 5 ? 0.5 : 0.1}]
            r [lindex $vias [expr {$k - 1}]] [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
        }
    }
}
# Metal4 from a Metal3 strap (y1..y2) to a Metal3 line (ya..yb), via3 at both ends
proc riser {xa xb y1 y2 ya yb} {
    r m4 $xa [expr {min($y1, $ya)}] $xb [expr {max($y2, $yb)}]
    r via3 [expr {$xa + 0.1}] [expr {$y1 + 0.1}] [expr {$xb - 0.1}] [expr {$y2 - 0.1}]
    r via3 [expr {$xa + 0.1}] [expr {$ya + 0.1}] [expr {$xb - 0.1}] [expr {$yb - 0.1}]
}
# a generated NMOS (guard 0) has its strip i at x + 0.15 + i (l + 0.38), a PMOS at x + 0.46 + i (l + 0.38);
# with the gate contacts on top (topc) its Metal2 strips run from y + 0.21 to y + w + 0.15, below (botc) from
# y + 0.4 to y + w + 0.34, and the gate strap (Metal1) lies 0.07 to 0.23 um inside the cell's top or bottom edge

cellname rename (UNNAMED) bmx_lobuf

# ================= the device column: the pair (A B B A) and its tail =================
set yq 100.0                          ;# lower edge of the pair
set q0 [expr {$clo_w + 20.3}]         ;# left edge of the column (its left tap), 19.1 um right of C_LO
set half [expr {$p_nf / 2}]
set xdl [expr {$q0 + $tapw + 0.4}]
set b [dev sg13_lv_nmos lo_dl $xdl $yq w $p_w l $p_l nf $dum_nf guard 0 conn_gates 1 viagate 0 topc 1 botc 0]
set xdle [lindex $b 2]
set xa1 [expr {$xdle + 0.5}]
set b [dev sg13_lv_nmos m_p_a1 $xa1 $yq w $p_w l $p_l nf $half guard 0 conn_gates 1 viagate 0 topc 1 botc 0]
set xa1e [lindex $b 2]
set p_pitch [expr {($xa1e - $xa1 - 0.3) / $half}]
set xb1 [expr {$xa1e + 0.5}]
set b [dev sg13_lv_nmos m_n_b1 $xb1 $yq w $p_w l $p_l nf $half guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xb1e [lindex $b 2]
set xb2 [expr {$xb1e + 0.5}]
set b [dev sg13_lv_nmos m_n_b2 $xb2 $yq w $p_w l $p_l nf $half guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xb2e [lindex $b 2]
set xa2 [expr {$xb2e + 0.5}]
set b [dev sg13_lv_nmos m_p_a2 $xa2 $yq w $p_w l $p_l nf $half guard 0 conn_gates 1 viagate 0 topc 1 botc 0]
set xa2e [lindex $b 2]
set xdr [expr {$xa2e + 0.5}]
set b [dev sg13_lv_nmos lo_dr $xdr $yq w $p_w l $p_l nf $dum_nf guard 0 conn_gates 1 viagate 0 topc 1 botc 0]
set xdre [lindex $b 2]
set q1 [expr {$xdre + 0.4 + $tapw}]   ;# right edge of the column
set xm [expr {($q0 + $q1) / 2.0}]     ;# its centre line
set qtop [expr {$yq + $p_w + 0.55}]   ;# top of the pair row
set yc [expr {$yq + $p_w / 2.0 + 0.275}]
set yax $yc                           ;# the pair's axis: the LO and input capacitors are mirrored about it

# ---- tail row: tap | dummy | M_T | dummy | tap, gates at the bottom on VBN ----
set yT [expr {$yq - 7.0}]
set tdw [expr {0.3 + $dum_nf * ($t_l + 0.38)}]
set tw_ [expr {0.3 + $t_nf * ($t_l + 0.38)}]
set xtd1 [expr {$xm - $tw_ / 2.0 - 0.5 - $tdw}]
set b [dev sg13_lv_nmos t_dl $xtd1 $yT w $t_w l $t_l nf $dum_nf guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xtd1e [lindex $b 2]
set xt [expr {$xtd1e + 0.5}]
set b [dev sg13_lv_nmos m_t $xt $yT w $t_w l $t_l nf $t_nf guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xte [lindex $b 2]
set t_pitch [expr {($xte - $xt - 0.3) / $t_nf}]
set xtd2 [expr {$xte + 0.5}]
set b [dev sg13_lv_nmos t_dr $xtd2 $yT w $t_w l $t_l nf $dum_nf guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xtd2e [lindex $b 2]
set ttop [expr {$yT + $t_w + 0.55}]
# tap columns from the tail row up through the pair row; every dummy on one Metal1 plate with its tap (VSS)
ptap $q0 $yT [expr {$q0 + $tapw}] $qtop
ptap [expr {$q1 - $tapw}] $yT $q1 $qtop
r m1 $q0 $yq $xdle $qtop
r m1 $xdr $yq $q1 $qtop
r m1 $q0 $yT $xtd1e $ttop
r m1 $xtd2 $yT $q1 $ttop
# M_T: SRC on the even strips (upper strap), VSS on the odd strips and the dummies (lower strap, out to the
# right tap column, where the VSS riser leaves for the rail)
set ycT [expr {$yT + 0.37 + $t_w / 2.0}]
set t_s1 [expr {$ycT + 0.4}]
set t_s2 [expr {$ycT + 2.0}]
strap_at $xt 0.15 $t_pitch [evens $t_nf] $t_s1 $t_s2 [expr {$xt + 0.05}] [expr {$xte - 0.05}]
set t_v1 [expr {$ycT - 1.7}]
set t_v2 [expr {$ycT - 0.4}]
strap_at $xt 0.15 $t_pitch [odds $t_nf] $t_v1 $t_v2 $xtd1 [expr {$q1 - 0.1}]
strap_at $xtd1 0.15 $t_pitch [evens $dum_nf] $t_v1 $t_v2 $xtd1 $xtd1e
strap_at $xtd2 0.15 $t_pitch [evens $dum_nf] $t_v1 $t_v2 $xtd2 $xtd2e
# VBN: M_T's gate strap down to the VBN line (Metal2), which runs left under the replica's sinks to M_F
set vbn1 [expr {$yT - 0.9}]
set vbn2 [expr {$yT - 0.3}]
r m1 [expr {$xt + 0.2}] $vbn1 [expr {$xte - 0.2}] [expr {$yT + 0.23}]
r via1 [expr {$xt + 0.3}] [expr {$vbn1 + 0.1}] [expr {$xte - 0.3}] [expr {$vbn2 - 0.1}]

# ---- the pair's straps and gate lines ----
# SRC: even strips of all four halves on one lower strap; drains on the odd strips: A1 and A2 apart (DN), B1 B2 as one (DP)
set p_ts1 [expr {$yc - 2.2}]
set p_ts2 [expr {$yc - 0.6}]
set p_ds1 [expr {$yc + 0.4}]
set p_ds2 [expr {$yc + 2.0}]
foreach xi [list $xa1 $xb1 $xb2 $xa2] {
    strap_at $xi 0.15 $p_pitch [evens $half] $p_ts1 $p_ts2 $xa1 $xa2e
}
strap_at $xa1 0.15 $p_pitch [odds $half] $p_ds1 $p_ds2 [expr {$xa1 + 0.05}] [expr {$xa1e - 0.05}]
strap_at $xa2 0.15 $p_pitch [odds $half] $p_ds1 $p_ds2 [expr {$xa2 + 0.05}] [expr {$xa2e - 0.05}]
strap_at $xb1 0.15 $p_pitch [odds $half] $p_ds1 $p_ds2 [expr {$xb1 + 0.05}] [expr {$xb2e - 0.05}]
strap_at $xb2 0.15 $p_pitch [odds $half] $p_ds1 $p_ds2 [expr {$xb1 + 0.05}] [expr {$xb2e - 0.05}]
# SRC trunk on Metal3 from M_T's upper strap up to the pair's lower strap, over the LIN line
r m3 [expr {$xm - 1.5}] $t_s1 [expr {$xm + 1.5}] $p_ts2
# LIN below the pair (B gates), LIP above it (A gates), both out to the right (R_T and the input capacitors)
set ygb [expr {$yq + 0.15}]
set ygt [expr {$qtop - 0.15}]
lassign [quad_gates $xb1 $xb1e $xb2 $xb2e $xa1 $xa1e $xa2 $xa2e $ygb $ygt] ln1 ln2 lp1 lp2
set xr [expr {$q1 + 6.0}]             ;# left edge of the input capacitors
r m2 [expr {$xb1 + 0.2}] $ln1 [expr {$xr - 0.6}] $ln2
r m2 [expr {$xa1 + 0.2}] $lp1 [expr {$xr - 0.6}] $lp2

# ---- DP and DN lines (Metal3) above the pair, the drains up to them on Metal4 ----
set dp1 [expr {$lp2 + 0.8}]
set dp2 [expr {$dp1 + 0.8}]
set dn1 [expr {$dp2 + 0.6}]
set dn2 [expr {$dn1 + 0.8}]
r m3 [expr {$q0 + 0.3}] $dp1 [expr {$xa2e}] $dp2
r m3 [expr {$q0 + 1.8}] $dn1 [expr {$xa2e}] $dn2
set a1c [expr {($xa1 + $xa1e) / 2.0}]
set a2c [expr {($xa2 + $xa2e) / 2.0}]
riser [expr {$a1c - 1.0}] [expr {$a1c + 1.0}] $p_ds1 $p_ds2 $dn1 $dn2
riser [expr {$a2c - 1.0}] [expr {$a2c + 1.0}] $p_ds1 $p_ds2 $dn1 $dn2
riser [expr {$xm - 1.0}] [expr {$xm + 1.0}] $p_ds1 $p_ds2 $dp1 $dp2

# ---- loads R_LP (DP) and R_LN (DN): D P N P N D, and the VDD bar ----
set seg [expr {$rl_w / $rl_seg}]
set rgap 1.0
set nres [expr {2 * $rl_seg + 2}]
set rrow [expr {$nres * $seg + ($nres - 1) * $rgap}]
set rx0 [expr {$xm - $rrow / 2.0}]
set ry0 [expr {$dn2 + 1.4}]
set names {rl_d0}
set nets {D}
for {set i 0} {$i < $rl_seg} {incr i} {
    lappend names r_lp$i r_ln$i
    lappend nets P N
}
lappend names rl_d1
lappend nets D
set ry2 [rl_row $names $nets $rx0 $ry0 $seg $rgap $rl_l [list $dp1 $dp2] [list $dn1 $dn2]]
set vb1 [expr {$ry2 + 0.3}]
set vb2 [expr {$vb1 + 1.6}]
r m2 $rx0 $vb1 [expr {$rx0 + $rrow}] $vb2
r via2 [expr {$rx0 + 0.1}] [expr {$vb1 + 0.1}] [expr {$rx0 + $rrow - 0.1}] [expr {$vb2 - 0.1}]
# the VDD bar on Metal3: left over the PMOS mirror to the replica's VDD riser; on Metal4 right under C_INP to R_IB1
r m3 [expr {$q0 - 16.5}] $vb1 [expr {$q1 + 1.0}] $vb2

# ================= the switch replica, left of the column =================
# ---- M_R and M_RC beside the pair, gates on top on the V_GB line ----
set yR [expr {$yq - 1.0}]
set xrc [expr {$q0 - 0.4 - 0.81}]
set xrr [expr {$xrc - 0.6 - 0.81}]
dev sg13_lv_nmos m_r $xrr $yR w $r_w l $r_l nf 1 guard 0 conn_gates 1 viagate 0 topc 1 botc 0
dev sg13_lv_nmos m_rc $xrc $yR w $r_w l $r_l nf 1 guard 0 conn_gates 1 viagate 0 topc 1 botc 0
set r_top [expr {$yR + $r_w + 0.55}]
set vg1 [expr {$r_top + 0.3}]
set vg2 [expr {$vg1 + 0.6}]
# both gate straps up to the V_GB line (Metal2); M_R's drain strip joins it (diode)
r m1 $xrr [expr {$r_top - 0.23}] [expr {$xrc + 0.81}] $vg2
r via1 [expr {$xrr + 0.1}] [expr {$vg1 + 0.1}] [expr {$xrc + 0.71}] [expr {$vg2 - 0.1}]
r m2 [expr {$xrr + 0.05}] [expr {$yR + $r_w + 0.1}] [expr {$xrr + 0.25}] $vg1
r m2 [expr {$q0 - 14.5}] $vg1 [expr {$xrc + 0.81}] $vg2
# ---- M_RS and M_S2 beside the tail, gates below on the VBN line ----
set xrs [expr {$q0 - 0.4 - (0.3 + $rs_nf * ($rs_l + 0.38))}]
set xs2 [expr {$xrs - 0.6 - (0.3 + $s2_nf * ($rs_l + 0.38))}]
set b [dev sg13_lv_nmos m_rs $xrs $yT w $rs_w l $rs_l nf $rs_nf guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xrse [lindex $b 2]
set b [dev sg13_lv_nmos m_s2 $xs2 $yT w $s2_w l $rs_l nf $s2_nf guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xs2e [lindex $b 2]
set rs_pitch [expr {$rs_l + 0.38}]
r m1 [expr {$xs2 + 0.2}] $vbn1 [expr {$xrse - 0.2}] [expr {$yT + 0.23}]
r via1 [expr {$xs2 + 0.3}] [expr {$vbn1 + 0.1}] [expr {$xrse - 0.3}] [expr {$vbn2 - 0.1}]
# VSS: M_S2's odd strips and M_RS's outer strips on one lower strap, out to the column's left tap
set s_v1 [expr {$yT + 0.5}]
set s_v2 [expr {$yT + 1.1}]
strap_at $xs2 0.15 $rs_pitch [odds $s2_nf] $s_v1 $s_v2 [expr {$xs2 + 0.15 + $rs_pitch - 0.15}] [expr {$q0 + $tapw}]
strap_at $xrs 0.15 $rs_pitch [evens $rs_nf] $s_v1 $s_v2 $xrs $xrse
r m2 $q0 [expr {$s_v1 - 0.05}] [expr {$q0 + $tapw}] [expr {$s_v2 + 0.05}]
r via1 [expr {$q0 + 0.15}] [expr {$s_v1 + 0.05}] [expr {$q0 + $tapw - 0.15}] [expr {$s_v2 - 0.05}]
r via2 [expr {$q0 + 0.15}] [expr {$s_v1 + 0.1}] [expr {$q0 + $tapw - 0.15}] [expr {$s_v2 - 0.1}]
# NRS: M_RC's source strip down to M_RS's drain strip on Metal2
set xrc1 [expr {$xrc + 0.15 + ($r_l + 0.38)}]
set xrs1 [expr {$xrs + 0.15 + $rs_pitch}]
set nj [expr {$yq - 2.9}]
r m2 [expr {$xrc1 - 0.1}] $nj [expr {$xrc1 + 0.1}] [expr {$yR + 0.3}]
r m2 [expr {$xrs1 - 0.1}] $nj [expr {$xrc1 + 0.1}] [expr {$nj + 0.3}]
r m2 [expr {$xrs1 - 0.1}] [expr {$yT + $rs_w + 0.2}] [expr {$xrs1 + 0.1}] [expr {$nj + 0.3}]
# ---- R_X: VRX (top, to M_R's source) over VRT (bottom, M_S2's drains) ----
set xrx [expr {$xs2 - 1.9}]
set s_d1 [expr {$yT + 1.6}]
set s_d2 [expr {$yT + 2.2}]
set yrx [expr {$s_d1 + 0.11}]
set b [dev rppd r_x $xrx $yrx w $rx_w l $rx_l guard 0 bar 0]
set rx_top [lindex $b 3]
# VRT: M_S2's even strips on the upper strap, out to R_X's lower terminal
strap_at $xs2 0.15 $rs_pitch [evens $s2_nf] $s_d1 $s_d2 $xrx [expr {$xs2 + 0.15 + 2 * $rs_pitch + 0.1}]
r m2 $xrx $s_d1 [expr {$xrx + $rx_w}] $s_d2
r via2 [expr {$xrx + 0.3}] [expr {$s_d1 + 0.1}] [expr {$xrx + $rx_w - 0.3}] [expr {$s_d2 - 0.1}]
# VRX: R_X's upper terminal to M_R's source strip on Metal3
set vx1 [expr {$rx_top - 0.5}]
set vx2 [expr {$rx_top + 0.1}]
set xrr1 [expr {$xrr + 0.15 + ($r_l + 0.38)}]
r m2 $xrx $vx1 [expr {$xrx + $rx_w}] $vx2
r via2 [expr {$xrx + 0.3}] [expr {$vx1 + 0.1}] [expr {$xrx + $rx_w - 0.3}] [expr {$vx2 - 0.1}]
r m3 $xrx $vx1 [expr {$xrr1 + 0.1}] $vx2
r via2 [expr {$xrr1 - 0.1}] [expr {$vx1 + 0.1}] [expr {$xrr1 + 0.1}] [expr {$vx2 - 0.1}]

# ---- PMOS mirror M_P2 (V_GB) and M_P1 (NR, diode) in one n-well, gates below on the NR line ----
set yP [expr {$vg2 + 1.55}]
set pmw [expr {0.92 + $pm_nf * ($pm_l + 0.38)}]
set xp1 [expr {$q0 - 1.7 - $pmw}]
set xp2 [expr {$xp1 - 0.5 - $pmw}]
set b [dev sg13_lv_pmos m_p2 $xp2 $yP w $pm_w l $pm_l nf $pm_nf guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set b [dev sg13_lv_pmos m_p1 $xp1 $yP w $pm_w l $pm_l nf $pm_nf guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xp1e [lindex $b 2]
set p_top [lindex $b 3]
set pm_pitch [expr {$pm_l + 0.38}]
ntap [expr {$xp2 - 1.0}] [expr {$yP + 0.4}] [expr {$xp2 - 0.4}] [expr {$p_top - 0.3}]
ntap [expr {$xp1e + 0.4}] [expr {$yP + 0.4}] [expr {$xp1e + 1.0}] [expr {$p_top - 0.3}]
r nwell [expr {$xp2 - 1.4}] $yP [expr {$xp1e + 1.4}] $p_top
set nr1 [expr {$yP - 0.9}]
set nr2 [expr {$yP - 0.3}]
foreach xp [list $xp2 $xp1] {
    r m1 [expr {$xp + 0.5}] $nr1 [expr {$xp + $pmw - 0.5}] [expr {$yP + 0.23}]
    r via1 [expr {$xp + 0.6}] [expr {$nr1 + 0.1}] [expr {$xp + $pmw - 0.6}] [expr {$nr2 - 0.1}]
}
r m2 [expr {$xp2 + 0.5}] $nr1 [expr {$xrc + 0.81}] $nr2
# drains (outer strips) on a lower strap each; sources (middle strip) and the taps on the VDD bar
set pd1 [expr {$yP + 0.6}]
set pd2 [expr {$yP + 1.6}]
foreach xp [list $xp2 $xp1] {
    strap_at $xp 0.46 $pm_pitch {0 2} $pd1 $pd2 [expr {$xp + 0.36}] [expr {$xp + $pmw - 0.36}]
    strap_at $xp 0.46 $pm_pitch {1} $vb1 $vb2 [expr {$xp + 0.36}] [expr {$xp + $pmw - 0.36}]
}
foreach xt [list [expr {$xp2 - 1.0}] [expr {$xp1e + 0.4}]] {
    r via1 [expr {$xt + 0.2}] [expr {$vb1 + 0.1}] [expr {$xt + 0.4}] [expr {$vb2 - 0.1}]
    r m2 $xt $vb1 [expr {$xt + 0.6}] $vb2
    r via2 [expr {$xt + 0.2}] [expr {$vb1 + 0.1}] [expr {$xt + 0.4}] [expr {$vb2 - 0.1}]
}
# NR: M_P1's drain strap down to the NR line; M_RC's drain strip up to it on Metal3
set xd [expr {$xp1 + $pmw - 0.86}]
r m3 $xd $nr1 [expr {$xd + 0.5}] $pd2
r via2 [expr {$xd + 0.15}] [expr {$nr1 + 0.1}] [expr {$xd + 0.35}] [expr {$nr2 - 0.1}]
set xrc0 [expr {$xrc + 0.15}]
r m3 [expr {$xrc0 - 0.15}] [expr {$yR + $r_w - 1.2}] [expr {$xrc0 + 0.15}] $nr2
r via2 [expr {$xrc0 - 0.1}] [expr {$yR + $r_w - 1.1}] [expr {$xrc0 + 0.1}] [expr {$yR + $r_w - 0.6}]
r via2 [expr {$xrc0 - 0.1}] [expr {$nr1 + 0.1}] [expr {$xrc0 + 0.1}] [expr {$nr2 - 0.1}]
# V_GB: M_P2's drain strap down across the NR line to the V_GB line
set xd [expr {$xp2 + $pmw - 0.86}]
r m3 $xd $vg1 [expr {$xd + 0.5}] $pd2
r via2 [expr {$xd + 0.15}] [expr {$vg1 + 0.1}] [expr {$xd + 0.35}] [expr {$vg2 - 0.1}]

# ---- M_F in its isolated p-well: nBuLay ringed by n-well and n+ on VDD (the kit's deep_nwell_draw), p-tap on VRT ----
# nBuLay 11.5 x 8.7 um: the schematic's isolbox D_ISF (10 x 10 um) in area and perimeter
set dx2 [expr {$q0 - 1.0}]
set dx1 [expr {$dx2 - 11.5}]
set dy2 [expr {$yT - 2.0}]
set dy1 [expr {$dy2 - 8.7}]
box values ${dx1}um ${dy1}um ${dx2}um ${dy2}um
sg13g2::deep_nwell_draw
# the kit's ring reaches 0.365 um inside the nBuLay; the deck asks for 0.62 (nmosi.d): widen it inward to 0.7 um
r nwell $dx1 $dy1 [expr {$dx1 + 0.7}] $dy2
r nwell [expr {$dx2 - 0.7}] $dy1 $dx2 $dy2
r nwell $dx1 $dy1 $dx2 [expr {$dy1 + 0.7}]
r nwell $dx1 [expr {$dy2 - 0.7}] $dx2 $dy2
set xf [expr {$dx1 + $nbl_in + $tapw + 0.25}]
set yF [expr {$dy2 - $nbl_in - ($f_w + 0.55)}]
set b [dev sg13_lv_nmos m_f $xf $yF w $f_w l $f_l nf $f_nf guard 0 conn_gates 1 viagate 0 topc 1 botc 0]
set xfe [lindex $b 2]
set f_pitch [expr {$f_l + 0.38}]
# M_F drawn flat in the top cell: Magic's extraction gives a generated subcell's transistor the subcell's own
# substrate, which no tap in the isolated p-well reaches (its bulk came out as a net of its own)
flatten -doinplace m_f
# its terminal labels, now in the top cell, go (the nets are named by the ports and probed labels)
box values ${xf}um ${yF}um ${xfe}um [expr {$yF + $f_w + 0.55}]um
erase labels
# the p-tap (VRT) beside M_F's source end, 0.25 um from its active (one p-well with it), its Metal1 joined to
# the end strip
ptap [expr {$xf - 0.25 - $tapw}] [expr {$yF + 0.18}] [expr {$xf - 0.25}] [expr {$yF + 0.18 + $f_w}]
r m1 [expr {$xf - 0.25 - $tapw}] [expr {$yF + 0.25}] [expr {$xf + 0.3}] [expr {$yF + $f_w + 0.11}]
# VRT on an upper strap (even strips), VDD on a lower strap (odd strips) out to the VDD riser over the ring
set f_r1 [expr {$yF + 3.0}]
set f_r2 [expr {$yF + 4.6}]
set f_v1 [expr {$yF + 0.6}]
set f_v2 [expr {$yF + 2.2}]
strap_at $xf 0.15 $f_pitch [evens $f_nf] $f_r1 $f_r2 [expr {$xf + 0.05}] [expr {$xfe - 0.05}]
strap_at $xf 0.15 $f_pitch [odds $f_nf] $f_v1 $f_v2 [expr {$q0 - 16.5}] [expr {$xfe - 0.05}]
# the ring's left side onto the VDD strap
vstack 1 3 [expr {$dx1 - 0.4}] $f_v1 [expr {$dx1 + 0.3}] $f_v2
# VRT from M_S2's strap and R_X down to M_F's strap on Metal3, over the VBN line and the ring
r m3 $xrx $f_r1 [expr {$xrx + $rx_w}] $s_d2
# VBN: M_F's gate strap (top) widened, up to the VBN line on Metal2 over the ring
set fg [expr {$yF + $f_w + 0.32}]
r m1 [expr {$xf + 0.2}] $fg [expr {$xfe - 0.2}] [expr {$fg + 0.9}]
set fgx [expr {$xfe - 3.0}]
r via1 [expr {$fgx + 0.1}] [expr {$fg + 0.4}] [expr {$xfe - 0.6}] [expr {$fg + 0.8}]
r m2 $fgx [expr {$fg + 0.3}] [expr {$xfe - 0.5}] $vbn2
r m2 $xs2 $vbn1 [expr {$q1 + 3.5}] $vbn2
# VDD riser (Metal4) from M_F's strap up to the VDD bar, left of the replica
set xv [expr {$q0 - 16.5}]
riser $xv [expr {$xv + 1.0}] $f_v1 $f_v2 $vb1 $vb2

# ---- C_GB below the replica and the column; V_GB down to it on Metal4 left of the isolated well ----
set ygb2 [expr {$yq - 26.6}]
set b [dev cap_cmim c_gb [expr {$q0 - 15.0}] [expr {$ygb2 - ($cgb_w + 1.2)}] w $cgb_w l $cgb_w wmax 80 lmax 80]
set cgb_x2 [lindex $b 2]
set xg [expr {$q0 - 14.5}]
r m4 $xg [expr {$ygb2 + 1.0}] [expr {$xg + 1.0}] $vg2
vstack 2 4 $xg $vg1 [expr {$xg + 1.0}] $vg2
vstack 4 6 $xg [expr {$ygb2 + 1.0}] [expr {$xg + 2.0}] [expr {$ygb2 + 3.0}]
r m6 [expr {$xg + 0.5}] [expr {$ygb2 - 2.0}] [expr {$xg + 2.5}] [expr {$ygb2 + 3.0}]

# ================= the LO capacitors and the gate resistors (left) =================
set ylo_p [expr {$yax + 8.5}]
set ylo_n [expr {$yax - 8.5 - ($clo_w + 1.2)}]
set b [dev cap_cmim c_lop 0 $ylo_p w $clo_w l $clo_w wmax 80 lmax 80]
set clo_x2 [lindex $b 2]
set clo_y2 [lindex $b 3]
dev cap_cmim c_lon 0 $ylo_n w $clo_w l $clo_w wmax 80 lmax 80
set xgb [expr {$clo_x2 - 5.9}]
set gbg 0.4                           ;# half the gap between R_GBP and R_GBN (EXTBlock space >= 0.31 um)
set b [dev rppd r_gbp $xgb [expr {$yax + $gbg}] w $rgb_w l $rgb_l guard 0 bar 0]
set rgb_h [expr {[lindex $b 3] - [lindex $b 1]}]
dev rppd r_gbn $xgb [expr {$yax - $gbg - $rgb_h}] w $rgb_w l $rgb_l guard 0 bar 0
# V_GB: the joint of the two resistors on the axis, out along the axis to the V_GB riser
r m2 [expr {$xgb - 0.1}] [expr {$yax - 0.775}] [expr {$xgb + 0.6}] [expr {$yax + 0.775}]
r m2 [expr {$xgb - 0.1}] [expr {$yax - 0.3}] [expr {$xg + 1.0}] [expr {$yax + 0.3}]
vstack 2 4 $xg [expr {$yax - 0.5}] [expr {$xg + 1.0}] [expr {$yax + 0.5}]
# LOGP, LOGN: each resistor's outer terminal up (down) into its capacitor's bottom plate on Metal5
foreach s {1 -1} {
    set ya [expr {$yax + $s * ($rgb_h + $gbg - 0.5)}]
    set yb [expr {$yax + $s * ($rgb_h + $gbg + 0.45)}]
    vstack 2 5 [expr {$xgb - 0.4}] [expr {min($ya, $yb)}] [expr {$xgb + 0.9}] [expr {max($ya, $yb)}]
    set yc5 [expr {$yax + $s * ($rgb_h + $gbg + 1.95)}]
    r m5 [expr {$xgb - 0.4}] [expr {min($ya, $yc5)}] [expr {$xgb + 0.9}] [expr {max($ya, $yc5)}]
}
# DP to C_LOP's top plate and DN to C_LON's, on TopMetal1, mirrored about the axis
set dpy [expr {$yax + 22.775}]
set dny [expr {$yax - 22.775}]
set xdp [expr {$q0 + 0.3}]
set xdn [expr {$q0 + 1.8}]
r m4 $xdp $dp1 [expr {$xdp + 1.0}] [expr {$dpy + 1.0}]
r via3 [expr {$xdp + 0.1}] [expr {$dp1 + 0.1}] [expr {$xdp + 0.9}] [expr {$dp2 - 0.1}]
vstack 4 6 [expr {$xdp - 0.5}] [expr {$dpy - 1.0}] [expr {$xdp + 1.5}] [expr {$dpy + 1.0}]
r m6 [expr {$clo_x2 - 2.0}] [expr {$dpy - 1.0}] [expr {$xdp + 1.5}] [expr {$dpy + 1.0}]
r m4 $xdn [expr {$dny - 1.0}] [expr {$xdn + 1.0}] $dn2
r via3 [expr {$xdn + 0.1}] [expr {$dn1 + 0.1}] [expr {$xdn + 0.9}] [expr {$dn2 - 0.1}]
vstack 4 6 [expr {$xdn - 0.5}] [expr {$dny - 1.0}] [expr {$xdn + 1.5}] [expr {$dny + 1.0}]
r m6 [expr {$clo_x2 - 2.0}] [expr {$dny - 1.0}] [expr {$xdn + 1.5}] [expr {$dny + 1.0}]

# ================= input: C_INP, C_INN, R_TP, R_TN; the bias column beyond (right) =================
set gin 4.2                           ;# half the gap between the input capacitors
set cin_h [expr {$cin_w + 1.2}]
set yin_p [expr {$yax + $gin}]
set yin_n [expr {$yax - $gin - $cin_h}]
set b [dev cap_cmim c_inp $xr $yin_p w $cin_w l $cin_w wmax 80 lmax 80]
set cin_x2 [lindex $b 2]
dev cap_cmim c_inn $xr $yin_n w $cin_w l $cin_w wmax 80 lmax 80
# LIP and LIN from the gate lines up to TopMetal1 and into the top plates
set lpc [expr {($lp1 + $lp2) / 2.0}]
set lnc [expr {($ln1 + $ln2) / 2.0}]
set xl [expr {$xr - 3.6}]
vstack 2 6 $xl [expr {$lpc - 1.0}] [expr {$xl + 2.0}] [expr {$lpc + 1.0}]
r m6 $xl [expr {$lpc - 1.0}] [expr {$xl + 2.0}] [expr {$yin_p + 3.0}]
r m6 $xl [expr {$yin_p + 1.0}] [expr {$xr + 3.0}] [expr {$yin_p + 3.0}]
vstack 2 6 $xl [expr {$lnc - 1.0}] [expr {$xl + 2.0}] [expr {$lnc + 1.0}]
r m6 $xl [expr {$yin_n + $cin_h - 3.0}] [expr {$xl + 2.0}] [expr {$lnc + 1.0}]
r m6 $xl [expr {$yin_n + $cin_h - 3.0}] [expr {$xr + 3.0}] [expr {$yin_n + $cin_h - 1.0}]
# R_TP over R_TN on the axis: their VSS ends meet on it, LOP (LON) goes up (down) into the bottom plate
set xt [expr {$xr + 1.0}]
set ytp [expr {$yax + 0.8}]
set b [dev rppd r_tp $xt $ytp w $rt_w l $rt_l guard 0 bar 0]
set rt_h [expr {[lindex $b 3] - [lindex $b 1]}]
dev rppd r_tn $xt [expr {$yax - 0.8 - $rt_h}] w $rt_w l $rt_l guard 0 bar 0
r m2 $xt [expr {$yax - 1.175}] [expr {$xt + $rt_w}] [expr {$yax + 1.175}]
foreach s {1 -1} {
    set ya [expr {$yax + $s * 1.785}]
    set yb [expr {$yax + $s * 3.8}]
    vstack 2 5 $xt [expr {min($ya, $yb)}] [expr {$xt + $rt_w}] [expr {max($ya, $yb)}]
    set yc [expr {$yax + $s * ($gin + 0.5)}]
    r m5 $xt [expr {min($ya, $yc)}] [expr {$xt + $rt_w}] [expr {max($ya, $yc)}]
}

# ---- the divider: four units side by side, a snake from VSS (R_IB4's top) to VDD (R_IB1's top) ----
set xu [expr {$cin_x2 + 1.5}]
set upitch 1.5
set rib_h [expr {$rib_l + 0.86}]       ;# the generator's cell: the body and two heads
set yu1 [expr {$yax - $rib_h / 2.0}]
set yu2 [expr {$yu1 + $rib_h}]
foreach k {0 1 2 3} name {r_ib4 r_ib3 r_ib2 r_ib1} {
    set b [dev rppd $name [expr {$xu + $k * $upitch}] $yu1 w $rib_w l $rib_l guard 0 bar 0]
}
if {abs([lindex $b 3] - $yu2) > 0.001} { error "rppd cell height is not rib_l + 0.86" }
# terminal pads (Metal2) at both ends of every unit, then the links: DIV2 below, DIV1 above, VIB below
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$xu + $k * $upitch}]
    r m2 [expr {$x - 0.25}] [expr {$yu1 - 0.4}] [expr {$x + 0.75}] [expr {$yu1 + 0.375}]
    r m2 [expr {$x - 0.25}] [expr {$yu2 - 0.375}] [expr {$x + 0.75}] [expr {$yu2 + 0.4}]
}
r m2 [expr {$xu - 0.25}] [expr {$yu1 - 0.4}] [expr {$xu + $upitch + 0.75}] [expr {$yu1 - 0.1}]
r m2 [expr {$xu + $upitch - 0.25}] [expr {$yu2 + 0.1}] [expr {$xu + 2 * $upitch + 0.75}] [expr {$yu2 + 0.4}]

# ---- R_BP above the axis (LIP at its lower end), R_BN below (LIN at its upper end), VIB at their far ends ----
set xb [expr {$xu + 3 * $upitch + 2.5}]
set b [dev rppd r_bp $xb [expr {$yax + 6.0}] w $rib_w l $rb_l guard 0 bar 0]
set rb_h [expr {[lindex $b 3] - [lindex $b 1]}]
set ybp2 [lindex $b 3]
set ybn1 [expr {$yax - 6.0 - $rb_h}]
dev rppd r_bn $xb $ybn1 w $rib_w l $rb_l guard 0 bar 0
# the gate ends: Metal2 from the terminal to a pad (Metal2 to TopMetal1) just inside it, TopMetal1 over the divider
# into the capacitor's top plate
foreach s {1 -1} {
    set ya [expr {$yax + $s * 3.9}]
    set yb [expr {$yax + $s * 5.9}]
    set yc [expr {$yax + $s * 6.375}]
    vstack 2 6 [expr {$xb - 0.75}] [expr {min($ya, $yb)}] [expr {$xb + 1.25}] [expr {max($ya, $yb)}]
    r m2 [expr {$xb - 0.25}] [expr {min($ya, $yc)}] [expr {$xb + 0.75}] [expr {max($ya, $yc)}]
    r m6 [expr {$cin_x2 - 3.0}] [expr {min($ya, $yb)}] [expr {$xb + 1.25}] [expr {max($ya, $yb)}]
}
# VIB: a Metal3 line from R_BN's lower end to R_BP's upper end, the divider's joint (R_IB2, R_IB1 below) to it
set xv [expr {$xb + 2.0}]
r m3 $xv [expr {$ybn1 - 0.4}] [expr {$xv + 1.0}] [expr {$ybp2 + 0.4}]
foreach y [list $ybn1 $ybp2] {
    r m2 [expr {$xb - 0.25}] [expr {$y - 0.4}] [expr {$xv + 1.0}] [expr {$y + 0.4}]
    r via2 [expr {$xv + 0.1}] [expr {$y - 0.3}] [expr {$xv + 0.9}] [expr {$y + 0.3}]
}
r m2 [expr {$xu + 2 * $upitch - 0.25}] [expr {$yu1 - 0.4}] [expr {$xv + 1.0}] [expr {$yu1 - 0.1}]
r via2 [expr {$xv + 0.1}] [expr {$yu1 - 0.4}] [expr {$xv + 0.9}] [expr {$yu1 - 0.1}]
# C_IB beyond the VIB line: its top plate on TopMetal1 from the line
set xc [expr {$xv + 2.5}]
set b [dev cap_cmim c_ib $xc [expr {$yax - ($cib_l + 1.2) / 2.0}] w $cib_w l $cib_l wmax 80 lmax 80]
set cib_x2 [lindex $b 2]
set yvt [expr {$yax + 16.0}]
vstack 3 6 $xv [expr {$yvt - 1.0}] [expr {$xv + 2.0}] [expr {$yvt + 1.0}]
r m6 $xv [expr {$yvt - 1.0}] [expr {$xc + 3.0}] [expr {$yvt + 1.0}]
# VDD: the bar on Metal4 from the column under C_INP to R_IB1's upper end
set xd [expr {$xu + 3 * $upitch}]
r m4 [expr {$q1 - 1.0}] $vb1 [expr {$xd + 0.75}] $vb2
r via3 [expr {$q1 - 0.9}] [expr {$vb1 + 0.1}] [expr {$q1 + 0.9}] [expr {$vb2 - 0.1}]
r m4 [expr {$xd - 0.25}] $vb1 [expr {$xd + 0.75}] [expr {$yu2 + 0.4}]
vstack 2 4 [expr {$xd - 0.25}] [expr {$yu2 - 0.375}] [expr {$xd + 0.75}] [expr {$yu2 + 0.4}]

# ================= VSS: the riser right of the column, the line along the axis =================
set xvs [expr {$q1 - 1.4}]
set yt5 [expr {$ygb2 - $cgb_w / 2.0}]
r m3 $xvs [expr {$yt5 - 1.0}] [expr {$q1 - 0.1}] [expr {$yax + 0.5}]
r m2 [expr {$q1 - 0.8}] [expr {$yax - 0.5}] [expr {$cib_x2 + 2.5}] [expr {$yax + 0.5}]
r via2 [expr {$q1 - 0.7}] [expr {$yax - 0.4}] [expr {$q1 - 0.2}] [expr {$yax + 0.4}]
# C_GB's bottom plate: a Metal5 tab to the riser
r m5 [expr {$cgb_x2 - 1.0}] [expr {$yt5 - 1.0}] [expr {$q1 - 0.1}] [expr {$yt5 + 1.0}]
vstack 3 5 $xvs [expr {$yt5 - 1.0}] [expr {$q1 - 0.1}] [expr {$yt5 + 1.0}]
# R_IB4's upper end: a Metal3 riser from the axis line
r m3 [expr {$xu - 0.25}] [expr {$yax - 0.5}] [expr {$xu + 0.75}] [expr {$yu2 + 0.4}]
r via2 [expr {$xu - 0.15}] [expr {$yax - 0.4}] [expr {$xu + 0.65}] [expr {$yax + 0.4}]
r via2 [expr {$xu - 0.15}] [expr {$yu2 - 0.3}] [expr {$xu + 0.65}] [expr {$yu2 + 0.3}]
# C_IB's bottom plate: a Metal5 tab right to the end of the axis line
r m5 [expr {$cib_x2 - 1.0}] [expr {$yax - 1.0}] [expr {$cib_x2 + 2.5}] [expr {$yax + 1.0}]
vstack 2 5 [expr {$cib_x2 + 0.5}] [expr {$yax - 1.0}] [expr {$cib_x2 + 2.5}] [expr {$yax + 1.0}]

# ================= ports, in the schematic's order, then the probed inner nets =================
pin LOP m5 $xt [expr {$yax + 3.8}] [expr {$xt + $rt_w}] [expr {$yax + 4.4}]
pin LON m5 $xt [expr {$yax - 4.4}] [expr {$xt + $rt_w}] [expr {$yax - 3.8}]
set ylp [expr {$ylo_p + ($clo_w + 1.2) / 2.0}]
set yln [expr {$ylo_n + ($clo_w + 1.2) / 2.0}]
pin LOGP m5 -1.0 [expr {$ylp - 1.0}] 1.0 [expr {$ylp + 1.0}]
pin LOGN m5 -1.0 [expr {$yln - 1.0}] 1.0 [expr {$yln + 1.0}]
pin VBN m2 [expr {$q1 + 1.5}] $vbn1 [expr {$q1 + 3.5}] $vbn2
pin VDD m3 [expr {$q1 - 1.0}] $vb1 [expr {$q1 + 1.0}] $vb2
pin VSS m3 $xvs [expr {$yt5 + 2.0}] [expr {$q1 - 0.1}] [expr {$yt5 + 4.0}]
pin V_GB m2 [expr {$xg - 6.0}] [expr {$yax - 0.3}] [expr {$xg - 4.0}] [expr {$yax + 0.3}]
pin VRT m3 $xrx [expr {$vbn1 - 0.5}] [expr {$xrx + $rx_w}] [expr {$vbn2 + 0.5}]

# ================= write =================
select top cell
drc catchup
puts "magic_drc_count = [drc count total]"
file mkdir build/layout/bmx_lobuf.mag.d
cd build/layout/bmx_lobuf.mag.d
writeall force
gds write ../bmx_lobuf.gds
quit -noprompt

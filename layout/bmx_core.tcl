# bmx_core: the drawn mixer core (bmx_gm, bmx_sw, bmx_load, bmx_bleed) for IHP SG13G2, from the kit's Magic generators.
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bmx_core.tcl
# Writes build/layout/bmx_core.gds (EXTBlock over the rppd bodies is added afterwards by layout/extblock.py).
#
# Floorplan (x right, y up; um):
#   top     C_FP | C_X | C_FN (cap_cmim) right above the loads, VDD on TopMetal1 above them
#   left    C_C (RF on TopMetal1 at the left edge, G on its Metal5 plate), R_B beside it
#   column  from the bottom: G line (Metal2), M_GM row with end dummies (the bleeder M_BL to its right, in its
#           n-well between two n-taps, VBP below it), VSS tap band (the shield between
#           G and the LO wires), LOGN line, the switch quad A B B A with end dummies, LOGP line, the IF lines
#           (Metal3), R_L row D A B A B D, VDD bar (Metal2)
# Straps: each switch finger contacted in its middle only, TAIL taken off the lower ends on Metal3 and the drains
# off the upper ends on Metal4. Elsewhere Metal3 over the generators' Metal2, risers on Metal4, plates above.

# ---- sizes: follow xschem/bmx_gm.sch, bmx_sw.sch, bmx_load.sch, bmx_bleed.sch ----
set gm_w   4.0    ;# M_GM finger width (268 um / 67)
set gm_l   0.26   ;# M_GM length: twice the minimum, for the mirror's V_DS error (DR-8)
set gm_nf  67     ;# M_GM fingers
set sw_w   5.0    ;# switch finger width (240 um / 48)
set sw_l   0.13   ;# switch length: minimum, least C_gs on the LO buffer
set sw_nf  48     ;# fingers per switch, split in two halves for A B B A
set rl_w   4.0    ;# R_LP, R_LN width
set rl_l   4.38   ;# R_LP, R_LN length (303 ohm at tt)
set rl_seg 2      ;# parallel segments per load, interleaved A B A B (netgen adds their widths)
set rb_w   1.0    ;# R_B
set rb_l   7.7
# cap_cmim: the generator clamps w and l to 30 um unless wmax/lmax are raised (every call below raises them)
set cc_w   52.0   ;# C_C, square
set cf_w   25.1   ;# C_FP, C_FN, square
set cx_w   19.8   ;# C_X, square
set dum_nf 2      ;# fingers of each end dummy (MOS)
set bl_w   5.0    ;# M_BL finger width (100 um / 20)
set bl_l   0.5    ;# M_BL length
set bl_nf  20     ;# M_BL fingers
set sw_cov 40     ;# switch contacts: the middle 40 % of each finger (TAIL to IF coupling, see the straps)

# the shared procedures (r, pin, dev, ptap, ntap, strap, evens, odds, rl_row, quad_gates)
source layout/procs.tcl

cellname rename (UNNAMED) bmx_core

# ================= capacitor C_C and R_B (left) =================
# C_C: top plate (TopMetal1) RF, bottom plate (Metal5) G
set b [dev cap_cmim c_c 0 0 w $cc_w l $cc_w wmax 80 lmax 80]
set cc_x2 [lindex $b 2]
set cc_y2 [lindex $b 3]
# RF: TopMetal1 from the top plate out to the left edge
pin RF m6 -3 [expr {$cc_y2/2 - 2}] 6 [expr {$cc_y2/2 + 2}]

# ================= right column =================
set tapw 0.6                          ;# width of the tap columns beside the end dummies
# row widths (a generated MOS is 0.3 um + nf pitches of l + 0.38 um): the M_GM row and the switch quad
# are centred on one line, the wider one starting 5.5 um right of C_C
set half [expr {$sw_nf / 2}]
set sww [expr {0.3 + $half * ($sw_l + 0.38)}]
set dww [expr {0.3 + $dum_nf * ($sw_l + 0.38)}]
set quad [expr {2 * ($tapw + 0.4 + $dww + 0.5) + 4 * $sww + 3 * 0.5}]
set gmrow [expr {2 * ($tapw + 0.4 + 0.3 + $dum_nf * ($gm_l + 0.38) + 0.5) + 0.3 + $gm_nf * ($gm_l + 0.38)}]
set x0 [expr {$cc_x2 + 5.5 + max(0.0, ($quad - $gmrow) / 2.0)}]   ;# left edge of the M_GM row

# ---- M_GM row: tap | dummy | M_GM | dummy | tap, gates contacted at the bottom (towards G) ----
set yb_gm 0.0
set xd1 [expr {$x0 + $tapw + 0.4}]
set b [dev sg13_lv_nmos gm_dl $xd1 $yb_gm w $gm_w l $gm_l nf $dum_nf guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xd1e [lindex $b 2]
set gm_top [lindex $b 3]
set xg [expr {$xd1e + 0.5}]
set b [dev sg13_lv_nmos m_gm $xg $yb_gm w $gm_w l $gm_l nf $gm_nf guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xge [lindex $b 2]
set gm_pitch [expr {($xge - $xg - 0.3) / $gm_nf}]
set xd2 [expr {$xge + 0.5}]
set b [dev sg13_lv_nmos gm_dr $xd2 $yb_gm w $gm_w l $gm_l nf $dum_nf guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xd2e [lindex $b 2]
set x1 [expr {$xd2e + 0.4 + $tapw}]   ;# right edge of the device column
set xm [expr {($x0 + $x1) / 2.0}]     ;# its centre line
# diffusion centre: the gate contact sits w/2 + 0.125 below it
set yc_gm [expr {$yb_gm + 0.15 + $gm_w / 2.0 + 0.125}]
# dummies: all terminals on one Metal1 plate, tied to the taps (VSS)
r m1 [expr {$x0}] $yb_gm $xd1e $gm_top
r m1 $xd2 $yb_gm $x1 $gm_top
ptap $x0 $yb_gm [expr {$x0 + $tapw}] $gm_top
ptap [expr {$x1 - $tapw}] $yb_gm $x1 $gm_top
# TAIL on the even strips (upper strap), VSS on the odd strips (lower strap, over the dummies too)
set gm_ts1 [expr {$yc_gm + 0.3}]
set gm_ts2 [expr {$yc_gm + 1.6}]
strap $xg $gm_pitch [evens $gm_nf] $gm_ts1 $gm_ts2 [expr {$xg + 0.05}] [expr {$xge - 0.05}]
set gm_vs1 [expr {$yc_gm - 1.7}]
set gm_vs2 [expr {$yc_gm - 0.4}]
strap $xg $gm_pitch [odds $gm_nf] $gm_vs1 $gm_vs2 $xd1 $xd2e
strap $xd1 $gm_pitch [evens $dum_nf] $gm_vs1 $gm_vs2 $xd1 $xd1e
strap $xd2 $gm_pitch [evens $dum_nf] $gm_vs1 $gm_vs2 $xd2 $xd2e
# G: the gate strap (Metal1) down to the G line on Metal2
set yg_strap [expr {$yc_gm - $gm_w / 2.0 - 0.125}]
set g1 [expr {$yg_strap - 1.05}]
set g2 [expr {$yg_strap - 0.45}]
r m1 [expr {$xg + 0.2}] $g1 [expr {$xge - 0.2}] [expr {$yg_strap + 0.08}]
r via1 [expr {$xg + 0.3}] [expr {$g1 + 0.1}] [expr {$xge - 0.3}] [expr {$g2 - 0.1}]
# ---- R_B between C_C and the column: G at its bottom, VBG at its top ----
set xrb [expr {$cc_x2 + 2.5}]
set b [dev rppd r_b $xrb [expr {$g1 - 0.05}] w $rb_w l $rb_l guard 0 bar 0]
set rb_y2 [lindex $b 3]
# G line: from M_GM over R_B's lower terminal to a Metal5 tab of C_C
r m2 [expr {$cc_x2 - 2.0}] $g1 [expr {$xge - 0.2}] $g2
r m2 $xrb [expr {$g1 - 0.05}] [expr {$xrb + $rb_w}] $g2
pin G m2 [expr {$xg + 2}] $g1 [expr {$xg + 4}] $g2
set xs [expr {$cc_x2 - 1.6}]
r via2 $xs [expr {$g1 + 0.05}] [expr {$xs + 0.5}] [expr {$g2 - 0.05}]
r m3 [expr {$xs - 0.1}] [expr {$g1}] [expr {$xs + 0.6}] [expr {$g2}]
r via3 $xs [expr {$g1 + 0.05}] [expr {$xs + 0.5}] [expr {$g2 - 0.05}]
r m4 [expr {$xs - 0.1}] [expr {$g1}] [expr {$xs + 0.6}] [expr {$g2}]
r via4 $xs [expr {$g1 + 0.05}] [expr {$xs + 0.5}] [expr {$g2 - 0.05}]
r m5 [expr {$cc_x2 - 2.5}] [expr {$g1 - 0.1}] [expr {$cc_x2 + 0.0}] 1.0
# VBG at R_B's top terminal
pin VBG m2 $xrb [expr {$rb_y2 - 0.3}] [expr {$xrb + $rb_w}] [expr {$rb_y2 + 1.0}]

# ---- VSS tap band: the shield between G (below) and the LO wires (above) ----
# the band spans the wider of the two rows
set q0 [expr {$xm - $quad / 2.0}]
set bx0 [expr {min($x0, $q0)}]
set bx1 [expr {max($x1, $xm + $quad / 2.0)}]
set ys1 [expr {$gm_top + 0.9}]
set ys2 [expr {$ys1 + 1.6}]
ptap $bx0 $ys1 $bx1 [expr {$ys1 + 0.6}]
r m1 $bx0 $ys1 $bx1 $ys2
r via1 [expr {$bx0 + 0.2}] [expr {$ys1 + 0.8}] [expr {$bx1 - 0.2}] [expr {$ys2 - 0.2}]
pin VSS m2 $bx0 [expr {$ys1 + 0.7}] $bx1 $ys2
# M_GM's tap columns up into the band; its VSS strap up over the dummies to the band
r m1 $x0 $gm_top [expr {$x0 + $tapw}] $ys1
r m1 [expr {$x1 - $tapw}] $gm_top $x1 $ys1
r m3 $xd1 $gm_vs1 $xd1e $ys2
r m3 $xd2 $gm_vs1 $xd2e $ys2
r via2 [expr {$xd1 + 0.1}] [expr {$ys1 + 0.85}] [expr {$xd1e - 0.1}] [expr {$ys2 - 0.1}]
r via2 [expr {$xd2 + 0.1}] [expr {$ys1 + 0.85}] [expr {$xd2e - 0.1}] [expr {$ys2 - 0.1}]

# ---- switch quad: tap | dummy | A1 B1 B2 A2 | dummy | tap; A = M_SWP (gate on top), B = M_SWN (gate below) ----
set yc_sw [expr {$ys2 + 0.6 + 0.6 + 0.9 + $sw_w / 2.0 + 0.2}]
set yb_sw [expr {$yc_sw - $sw_w / 2.0 - 0.275}]   ;# lower edge of a generated switch (both variants)
# centred on the column (its width and q0 above, with the VSS band)
set xs_tl $q0
set xs_dl [expr {$q0 + $tapw + 0.4}]
set b [dev sg13_lv_nmos sw_dl $xs_dl $yb_sw w $sw_w l $sw_l nf $dum_nf guard 0 conn_gates 1 viagate 0 topc 1 botc 0]
set xs_dle [lindex $b 2]
set sw_y1 [lindex $b 1]
set sw_y2 [lindex $b 3]
set xa1 [expr {$xs_dle + 0.5}]
set b [dev sg13_lv_nmos sw_a1 $xa1 $yb_sw w $sw_w l $sw_l nf $half guard 0 conn_gates 1 viagate 0 diffcov $sw_cov viasrc 0 viadrn 0 topc 1 botc 0]
set xa1e [lindex $b 2]
set sw_pitch [expr {($xa1e - $xa1 - 0.3) / $half}]
set xb1 [expr {$xa1e + 0.5}]
set b [dev sg13_lv_nmos sw_b1 $xb1 $yb_sw w $sw_w l $sw_l nf $half guard 0 conn_gates 1 viagate 0 diffcov $sw_cov viasrc 0 viadrn 0 topc 0 botc 1]
set xb1e [lindex $b 2]
set sw_y1 [expr {min($sw_y1, [lindex $b 1])}]
set xb2 [expr {$xb1e + 0.5}]
set b [dev sg13_lv_nmos sw_b2 $xb2 $yb_sw w $sw_w l $sw_l nf $half guard 0 conn_gates 1 viagate 0 diffcov $sw_cov viasrc 0 viadrn 0 topc 0 botc 1]
set xb2e [lindex $b 2]
set xa2 [expr {$xb2e + 0.5}]
set b [dev sg13_lv_nmos sw_a2 $xa2 $yb_sw w $sw_w l $sw_l nf $half guard 0 conn_gates 1 viagate 0 diffcov $sw_cov viasrc 0 viadrn 0 topc 1 botc 0]
set xa2e [lindex $b 2]
set xs_dr [expr {$xa2e + 0.5}]
set b [dev sg13_lv_nmos sw_dr $xs_dr $yb_sw w $sw_w l $sw_l nf $dum_nf guard 0 conn_gates 1 viagate 0 topc 1 botc 0]
set xs_dre [lindex $b 2]
set xs_tr [expr {$xs_dre + 0.4}]
# dummies and their taps on Metal1, down to the VSS band across the LOGN line
r m1 $xs_tl $sw_y1 $xs_dle $sw_y2
r m1 $xs_dr $sw_y1 [expr {$xs_tr + $tapw}] $sw_y2
ptap $xs_tl $sw_y1 [expr {$xs_tl + $tapw}] $sw_y2
ptap $xs_tr $sw_y1 [expr {$xs_tr + $tapw}] $sw_y2
r m1 $xs_tl $ys1 [expr {$xs_tl + $tapw}] $sw_y1
r m1 $xs_tr $ys1 [expr {$xs_tr + $tapw}] $sw_y1
# Switch straps. Contacts along the whole finger put about 80 fF from TAIL to each IF node (the Metal1 and Metal2
# strips side by side), and TAIL then feeds the IF swing back through M_GM's r_o, which costs IIP3. Each half is
# therefore contacted on its middle sw_cov % only, TAIL is taken off the lower ends of the even strips to one Metal3
# strap and the drains off the upper ends of the odd strips to Metal4 (A1 and A2 apart for IFP_C, B1 and B2 as one
# for IFN_C). The diffusion sits 0.095 um off a half's centre, away from its gate contacts: the cuts stay inside
# the window that both variants' contacts share.
set sw_win [expr {($sw_w - 0.15) * $sw_cov / 200.0 - 0.095}]
set sw_ts1 [expr {$yc_sw - 2.2}]
set sw_ts2 [expr {$yc_sw - 0.17}]
set sw_ds1 [expr {$yc_sw + 0.17}]
set sw_ds2 [expr {$yc_sw + 2.2}]
# via stacks on the listed strips, cuts from y1 to y2, from Metal1 up to Metal3 (top m3) or Metal4 (top m4)
proc stack {x0 pitch strips y1 y2 top} {
    foreach i $strips {
        set xc [expr {$x0 + 0.15 + $i * $pitch}]
        r m1 [expr {$xc - 0.13}] [expr {$y1 - 0.05}] [expr {$xc + 0.13}] [expr {$y2 + 0.05}]
        r m2 [expr {$xc - 0.13}] [expr {$y1 - 0.05}] [expr {$xc + 0.13}] [expr {$y2 + 0.05}]
        if {$top eq "m4"} {
            r m3 [expr {$xc - 0.15}] [expr {$y1 - 0.05}] [expr {$xc + 0.15}] [expr {$y2 + 0.05}]
            r via3 [expr {$xc - 0.1}] $y1 [expr {$xc + 0.1}] $y2
        }
        r via1 [expr {$xc - 0.1}] $y1 [expr {$xc + 0.1}] $y2
        r via2 [expr {$xc - 0.1}] $y1 [expr {$xc + 0.1}] $y2
    }
}
# a drain strap: stacks on the odd strips (cuts c1..c2) under Metal4 (xa..xb, y1..y2)
proc drain_strap {x0 pitch half c1 c2 y1 y2 xa xb} {
    stack $x0 $pitch [odds $half] $c1 $c2 m4
    r m4 $xa $y1 $xb $y2
}
set tc1 [expr {$yc_sw - $sw_win + 0.05}]
set tc2 [expr {$sw_ts2 - 0.05}]
set dc1 [expr {$sw_ds1 + 0.05}]
set dc2 [expr {$yc_sw + $sw_win - 0.05}]
foreach xi [list $xa1 $xb1 $xb2 $xa2] {
    stack $xi $sw_pitch [evens $half] $tc1 $tc2 m3
}
r m3 $xa1 $sw_ts1 $xa2e $sw_ts2
drain_strap $xa1 $sw_pitch $half $dc1 $dc2 $sw_ds1 $sw_ds2 [expr {$xa1 + 0.05}] [expr {$xa1e - 0.05}]
drain_strap $xa2 $sw_pitch $half $dc1 $dc2 $sw_ds1 $sw_ds2 [expr {$xa2 + 0.05}] [expr {$xa2e - 0.05}]
drain_strap $xb1 $sw_pitch $half $dc1 $dc2 $sw_ds1 $sw_ds2 [expr {$xb1 + 0.05}] [expr {$xb2e - 0.05}]
drain_strap $xb2 $sw_pitch $half $dc1 $dc2 $sw_ds1 $sw_ds2 [expr {$xb1 + 0.05}] [expr {$xb2e - 0.05}]
# TAIL trunk on Metal3 from M_GM's upper strap up to the switches' lower strap, over the VSS band
set tw 3.0
r m3 [expr {$xm - $tw / 2}] $gm_ts1 [expr {$xm + $tw / 2}] $sw_ts2
pin TAIL m3 [expr {$xm - $tw / 2}] [expr {$ys2 + 0.3}] [expr {$xm + $tw / 2}] [expr {$ys2 + 1.0}]
# LO lines: LOGN below the quad (B gates), LOGP above it (A gates), both out to the column's right edge
set ygb [expr {$yc_sw - $sw_w / 2.0 - 0.125}]
set ygt [expr {$yc_sw + $sw_w / 2.0 + 0.125}]
lassign [quad_gates $xb1 $xb1e $xb2 $xb2e $xa1 $xa1e $xa2 $xa2e $ygb $ygt] ln1 ln2 lp1 lp2
r m2 [expr {$xb1 + 0.2}] $ln1 $bx1 $ln2
r m2 [expr {$xa1 + 0.2}] $lp1 $bx1 $lp2
pin LOGN m2 [expr {$bx1 - 1.0}] $ln1 $bx1 $ln2
pin LOGP m2 [expr {$bx1 - 1.0}] $lp1 $bx1 $lp2

# ---- bleeder M_BL: right of the M_GM row, past the quad's edge; drains (TAIL) level with M_GM's TAIL strap ----
# The generated PMOS (guard 0) is 0.3 + nf * (l + 0.38) um wide plus its n-well; strip i sits at x + 0.46 + i * pitch.
set ybl -0.6
set xbl [expr {$bx1 + 3.0}]
set b [dev sg13_lv_pmos m_bl $xbl $ybl w $bl_w l $bl_l nf $bl_nf guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xble [lindex $b 2]
set bl_top [lindex $b 3]
set bl_pitch [expr {$bl_l + 0.38}]
set yc_bl [expr {$ybl + 2.87}]
# n-taps at both ends, one n-well with the device, on the VDD strap
ntap [expr {$xbl - 1.0}] [expr {$ybl + 0.4}] [expr {$xbl - 0.4}] [expr {$bl_top - 0.3}]
ntap [expr {$xble + 0.4}] [expr {$ybl + 0.4}] [expr {$xble + 1.0}] [expr {$bl_top - 0.3}]
r nwell [expr {$xbl - 1.4}] $ybl [expr {$xble + 1.4}] $bl_top
# drains (even strips) on TAIL at M_GM's TAIL strap height; sources (odd strips) and the taps on VDD below
proc blstrap {x0 pitch strips y1 y2 xa xb} {
    foreach i $strips {
        set xc [expr {$x0 + 0.46 + $i * $pitch}]
        r via2 [expr {$xc - 0.1}] [expr {$y1 + 0.1}] [expr {$xc + 0.1}] [expr {$y2 - 0.1}]
    }
    r m3 $xa $y1 $xb $y2
}
blstrap $xbl $bl_pitch [evens $bl_nf] $gm_ts1 $gm_ts2 [expr {$xbl + 0.3}] [expr {$xble - 0.3}]
set bl_vs1 [expr {$yc_bl - 1.7}]
set bl_vs2 [expr {$yc_bl - 0.4}]
blstrap $xbl $bl_pitch [odds $bl_nf] $bl_vs1 $bl_vs2 [expr {$xbl - 1.0}] [expr {$xble + 1.0}]
foreach xt [list [expr {$xbl - 1.0}] [expr {$xble + 0.4}]] {
    r via1 [expr {$xt + 0.2}] [expr {$bl_vs1 + 0.1}] [expr {$xt + 0.4}] [expr {$bl_vs2 - 0.1}]
    r m2 $xt $bl_vs1 [expr {$xt + 0.6}] $bl_vs2
    r via2 [expr {$xt + 0.2}] [expr {$bl_vs1 + 0.1}] [expr {$xt + 0.4}] [expr {$bl_vs2 - 0.1}]
}
# TAIL: a Metal4 bridge over M_GM's right dummy and tap, from its TAIL strap to the bleeder's
set tb1 [expr {$xge - 2.0}]
set tb2 [expr {$xbl + 2.0}]
r m4 $tb1 $gm_ts1 $tb2 $gm_ts2
r via3 [expr {$tb1 + 0.1}] [expr {$gm_ts1 + 0.1}] [expr {$tb1 + 1.5}] [expr {$gm_ts2 - 0.1}]
r via3 [expr {$tb2 - 1.5}] [expr {$gm_ts1 + 0.1}] [expr {$tb2 - 0.1}] [expr {$gm_ts2 - 0.1}]
# VBP: the gate strap (Metal1) down to a Metal2 line that runs out to the core's right edge
set yg_bl [expr {$ybl + 0.15}]
set vp1 [expr {$yg_bl - 1.05}]
set vp2 [expr {$yg_bl - 0.45}]
r m1 [expr {$xbl + 0.5}] $vp1 [expr {$xble - 0.5}] [expr {$yg_bl + 0.08}]
r via1 [expr {$xbl + 0.6}] [expr {$vp1 + 0.1}] [expr {$xble - 0.6}] [expr {$vp2 - 0.1}]
r m2 [expr {$xbl + 0.5}] $vp1 [expr {$xble + 3.0}] $vp2
pin VBP m2 [expr {$xble + 2.0}] $vp1 [expr {$xble + 3.0}] $vp2
# VDD: a Metal4 riser from the source strap up to the loads' VDD bar, which is drawn out to it below
set xv [expr {$xble - 3.0}]
r m4 $xv $bl_vs1 [expr {$xv + 2.0}] [expr {$bl_vs2 + 0.1}]
r via3 [expr {$xv + 0.1}] [expr {$bl_vs1 + 0.1}] [expr {$xv + 1.9}] [expr {$bl_vs2 - 0.1}]

# ---- IF lines (Metal3) and the load row D A B A B D ----
set ifn1 [expr {$lp2 + 0.8}]
set ifn2 [expr {$ifn1 + 0.8}]
set ifp1 [expr {$ifn2 + 0.6}]
set ifp2 [expr {$ifp1 + 0.8}]
set seg [expr {$rl_w / $rl_seg}]
set rgap 1.0
set nres [expr {2 * $rl_seg + 2}]
set rrow [expr {$nres * $seg + ($nres - 1) * $rgap}]
set rx0 [expr {$xm - $rrow / 2.0}]
set ry0 [expr {$ifp2 + 1.4}]
set names {}
set nets {}
lappend names rl_d0; lappend nets D
for {set i 0} {$i < $rl_seg} {incr i} {
    lappend names rl_p$i rl_n$i
    lappend nets P N
}
lappend names rl_d1; lappend nets D
set ry2 [rl_row $names $nets $rx0 $ry0 $seg $rgap $rl_l [list $ifp1 $ifp2] [list $ifn1 $ifn2]]
set vb1 [expr {$ry2 + 0.3}]
set vb2 [expr {$vb1 + 1.6}]
r m3 [expr {$x0 + 1.0}] $ifp1 [expr {$xa2e}] $ifp2   ;# IFN line: drawn with the capacitors' risers
pin IFN_C m3 [expr {$xb1 + 0.5}] $ifn1 [expr {$xb1 + 2.0}] $ifn2
pin IFP_C m3 [expr {max($xa1, $x0 + 1.0) + 0.5}] $ifp1 [expr {max($xa1, $x0 + 1.0) + 2.0}] $ifp2
# switch drains up to the IF lines: Metal4 on from the drain straps, via3 at the line
proc riser {xa xb y1 ya yb} {
    r m4 $xa $y1 $xb $yb
    r via3 [expr {$xa + 0.1}] [expr {$ya + 0.1}] [expr {$xb - 0.1}] [expr {$yb - 0.1}]
}
set a1c [expr {($xa1 + $xa1e) / 2.0}]
set a2c [expr {($xa2 + $xa2e) / 2.0}]
riser [expr {$a1c - 1.0}] [expr {$a1c + 1.0}] $sw_ds1 $ifp1 $ifp2
riser [expr {$a2c - 1.0}] [expr {$a2c + 1.0}] $sw_ds1 $ifp1 $ifp2
riser [expr {$xm - 1.0}] [expr {$xm + 1.0}] $sw_ds1 $ifn1 $ifn2

# ================= IF capacitors beside the loads, and VDD =================
set yc0 [expr {$vb2 + 3.5}]
set gap_px 6.0   ;# C_FP to C_X: room for the IFP tab that carries C_X's top plate down to C_FP's plate
set gap_xn 3.0   ;# C_X to C_FN: bridged on Metal5 (both IFN_C); TopMetal1 plates 1.64 um apart at least
set fw [expr {$cf_w + 1.2}]
set xw [expr {$cx_w + 1.2}]
set xfp $x0
set xcx [expr {$xfp + $fw + $gap_px}]
set xfn [expr {$xcx + $xw + $gap_xn}]
dev cap_cmim c_fp $xfp $yc0 w $cf_w l $cf_w wmax 80 lmax 80
dev cap_cmim c_x $xcx $yc0 w $cx_w l $cx_w wmax 80 lmax 80
dev cap_cmim c_fn $xfn $yc0 w $cf_w l $cf_w wmax 80 lmax 80
# IFN_C: C_X's plate joined to C_FN's on Metal5
r m5 [expr {$xcx + $xw - 0.5}] [expr {$yc0 + 2.0}] [expr {$xfn + 0.5}] [expr {$yc0 + $xw - 2.0}]
# IFP_C: a Metal5 tab from C_FP's plate into the gap; C_X's top plate reaches it on TopMetal1
set tx1 [expr {$xfp + $fw - 0.5}]
set tx2 [expr {$xcx - 1.2}]
r m5 $tx1 [expr {$yc0 + 1.0}] $tx2 [expr {$yc0 + 6.0}]
set vx [expr {$tx2 - 1.5}]
r via5 $vx [expr {$yc0 + 2.5}] [expr {$vx + 0.8}] [expr {$yc0 + 3.3}]
r m6 [expr {$vx - 0.4}] [expr {$yc0 + 2.0}] [expr {$xcx + 4.0}] [expr {$yc0 + 3.8}]
# risers from the IF lines (Metal4) into Metal5 tabs below C_FP (IFP) and C_X (IFN)
proc plate_riser {x y1 y2 ym yc0} {
    r via3 [expr {$x + 0.1}] [expr {$y1 + 0.1}] [expr {$x + 1.9}] [expr {$y2 - 0.1}]
    r m4 $x $y1 [expr {$x + 2.0}] [expr {$ym + 0.7}]
    r via4 [expr {$x + 0.1}] [expr {$ym - 0.6}] [expr {$x + 1.9}] [expr {$ym + 0.6}]
    r m5 [expr {$x - 0.5}] [expr {$ym - 0.9}] [expr {$x + 2.5}] [expr {$yc0 + 1.0}]
}
set ym [expr {$yc0 - 1.6}]
set px [expr {$x0 + 1.0}]
set nx [expr {$xcx + 2.0}]
r m3 $xa1 $ifn1 [expr {max($xa2e, $nx + 2.0)}] $ifn2
plate_riser $px $ifp1 $ifp2 $ym $yc0
plate_riser $nx $ifn1 $ifn2 $ym $yc0
# VDD: TopMetal1 bar over the row, joined to C_FP's and C_FN's top plates, dropped between C_C and C_FP
# to the load's VDD bar (Metal2 and Metal3)
set yt [expr {$yc0 + $fw + 2.5}]
set vdx [expr {$cc_x2 + 1.3}]
set vdw 3.0
r m6 [expr {$xfp + 3.0}] [expr {$yc0 + $fw - 4.0}] [expr {$xfp + 6.0}] [expr {$yt + 1.0}]
r m6 [expr {$xfn + 3.0}] [expr {$yc0 + $fw - 4.0}] [expr {$xfn + 6.0}] [expr {$yt + 1.0}]
pin VDD m6 $vdx $yt [expr {$xfn + 6.0}] [expr {$yt + 2.0}]
r m5 $vdx $yt [expr {$vdx + $vdw}] [expr {$yt + 2.0}]
r via5 [expr {$vdx + 0.4}] [expr {$yt + 0.6}] [expr {$vdx + $vdw - 0.4}] [expr {$yt + 1.4}]
r via4 [expr {$vdx + 0.3}] [expr {$yt + 0.3}] [expr {$vdx + $vdw - 0.3}] [expr {$yt + 1.7}]
r m4 $vdx $vb1 [expr {$vdx + $vdw}] [expr {$yt + 2.0}]
r via3 [expr {$vdx + 0.1}] [expr {$vb1 + 0.1}] [expr {$vdx + $vdw - 0.1}] [expr {$vb2 - 0.1}]
r m3 $vdx $vb1 [expr {$rx0 + $rrow}] $vb2
r m2 $vdx $vb1 [expr {$rx0 + $rrow}] $vb2
r via2 [expr {$vdx + 0.1}] [expr {$vb1 + 0.1}] [expr {$rx0 + $rrow - 0.1}] [expr {$vb2 - 0.1}]
# the bleeder's VDD: the bar's Metal3 on to the riser, which comes up on Metal4 beside the column
r m3 [expr {$rx0 + $rrow}] $vb1 [expr {$xv + 2.0}] $vb2
r m4 $xv [expr {$bl_vs2 + 0.1}] [expr {$xv + 2.0}] $vb2
r via3 [expr {$xv + 0.1}] [expr {$vb1 + 0.1}] [expr {$xv + 1.9}] [expr {$vb2 - 0.1}]

# ================= write =================
select top cell
drc catchup
puts "magic_drc_count = [drc count total]"
file mkdir build/layout/bmx_core.mag.d
cd build/layout/bmx_core.mag.d
writeall force
gds write ../bmx_core.gds
quit -noprompt

# bmx_bias: the drawn bias (IREF diode stack, bleeder reference, VBG/VBN/VSFB/VBP filters) for IHP SG13G2, from the
# kit's Magic generators. Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bmx_bias.tcl
# Writes build/layout/bmx_bias.gds (EXTBlock over the rppd bodies is added afterwards by layout/extblock.py).
#
# Floorplan (x right, y up; um): the four capacitors fill two columns, the devices a column between them.
#   left edge   R_F, 77 um upright: IREF at its foot (the IREF line, Metal2, along the bottom edge), VBG at its
#               head, stacked up to C_G's top plate
#   left        C_SFB (bottom), C_G (top); between them the VDD line (Metal3) and the VSS line (Metal4)
#   middle      from the bottom: R_N, then the diode row tap | dummy | M_DA M_SKR M_DB | dummy | tap, IREF gates
#               below on Metal2, VBN above; the replica follower M_SFR in its isolated p-well (nBuLay under an
#               n-well ring tied to VDD, its own p-tap ring on VR), R_T beside it
#   right       C_N (bottom, its plate stacked down to VBN next to the diode row), R_BP, M_BP and the bleeder
#               reference row tap | dummy | M_BC1 M_BC2 M_BC3 | dummy | tap (middle, VBG gates above), C_BP (top)
# VBG stays at the top and reaches the bleeder reference by a TopMetal1 tab from C_G's plate; IREF and VBN stay at
# the bottom, the bottom plates (VSS, VDD) between them. Straps: source/drain on Metal3 through the generators'
# Metal2 strips, risers on Metal4, capacitor plates on Metal5 (bottom) and TopMetal1 (top).
#
# The diode stack and M_BC are drawn as two rows. Each copies M_GM in the core rather than the other (the diode's
# own error cancels in the bleeder's share of I_D), so each row gets M_GM's finger and L with end dummies, and the
# M_BC row sits beside C_G, where its VBG gates run nowhere near VBN or the IREF line.

# ---- sizes: follow xschem/bmx_bias.sch ----
set mw     4.0    ;# mirror finger (M_DA, M_DB, M_SKR, M_BC, dummies): M_GM's 4 um finger, so each copies by finger count
set ml     0.26   ;# mirror length: M_GM's (DR-8)
set da_nf  5      ;# the diode stack, M_DA over M_DB (DR-29)
set db_nf  4
set bc1_nf 4      ;# the bleeder reference, M_BC1 over M_BC2 over M_BC3 (DR-29; may move a finger or two)
set bc2_nf 4
set bc3_nf 4
set sfr_w  3.2    ;# M_SFR finger width (12.8 um / 4)
set sfr_nf 4
set bp_w   5.0    ;# M_BP: the bleeder M_BL's finger and length, one finger
set bp_l   0.5
set rf_w   0.5    ;# R_F 40 kohm
set rf_l   77.0
set rn_w   1.0    ;# R_N 1 kohm
set rn_l   3.6
set rt_w   1.0    ;# R_T 2.7 kohm
set rt_l   10.5
set rbp_w  0.5    ;# R_BP 10 kohm
set rbp_l  20.0
set cg_w   52.0   ;# C_G 4.1 pF
set cn_w   36.0   ;# C_N 1.9 pF
set csf_w  36.0   ;# C_SFB 1.9 pF
set cbp_w  30.0   ;# C_BP 1.4 pF
set iso_w  8.0    ;# D_ISR: the nBuLay square of the schematic's isolbox (l = w = 8 um)
# a generated cap_cmim is w + 1.2 um square (Metal5 0.6 um around the MIM); its TopMetal1 plate is 0.8 um in

# the shared procedures (r, pin, dev, ptap, ntap, strap, evens, odds, rl_row, quad_gates)
source layout/procs.tcl
# NMOS instances at mw, ml from x rightwards, 0.5 um apart, each {name nf side}: the gate contacted on top (t) or
# below (b), both with their Activ at y+0.18 .. y+0.18+mw; returns each one's left and right edges
proc nrow {x y devices} {
    global mw ml
    set edges {}
    foreach {name nf side} $devices {
        set top [expr {$side eq "t"}]
        set yd [expr {$top ? $y : $y - 0.19}]
        set b [dev sg13_lv_nmos $name $x $yd w $mw l $ml nf $nf guard 0 conn_gates 1 viagate 0 topc $top botc [expr {!$top}]]
        lappend edges $x [lindex $b 2]
        set x [expr {[lindex $b 2] + 0.5}]
    }
    return $edges
}
# a row's end: the p-tap at xt and the dummy beside it on one Metal1 plate from x1 to x2 (VSS)
proc row_end {xt x1 x2 y} {
    global mw tapw
    ptap $xt [expr {$y + 0.18}] [expr {$xt + $tapw}] [expr {$y + 0.18 + $mw}]
    r m1 $x1 [expr {$y + 0.25}] $x2 [expr {$y + 0.48 + $mw}]
}
# a via stack on a square pad from Metal$lo up to Metal$hi (6 = TopMetal1)
proc stack {x1 y1 x2 y2 lo hi} {
    for {set k $lo} {$k <= $hi} {incr k} {
        r m$k $x1 $y1 $x2 $y2
        if {$k < $hi} {
            set e [expr {$k == 5 ? 0.4 : 0.25}]   ;# TopMetal1 encloses TopVia1 by 0.42 um
            r via$k [expr {$x1 + $e}] [expr {$y1 + $e}] [expr {$x2 - $e}] [expr {$y2 - $e}]
        }
    }
}

cellname rename (UNNAMED) bmx_bias

# ================= capacitors =================
set cs [expr {$csf_w + 1.2}]
set cgs [expr {$cg_w + 1.2}]
set cns [expr {$cn_w + 1.2}]
set cbs [expr {$cbp_w + 1.2}]
set xc0 4.0                               ;# left column: C_SFB below, C_G above
set yc0 4.0
set ycg [expr {$yc0 + $cs + 3.2}]         ;# the gap holds the VDD (Metal3) and VSS (Metal4) lines
set xcn [expr {$xc0 + $cgs + 4.0}]        ;# right column
set ytop [expr {$ycg + $cgs}]
set ycb [expr {$ytop - $cbs}]
set xcb [expr {$xcn + $cns - $cbs}]
dev cap_cmim c_sfb $xc0 $yc0 w $csf_w l $csf_w wmax 80 lmax 80
dev cap_cmim c_g $xc0 $ycg w $cg_w l $cg_w wmax 80 lmax 80
dev cap_cmim c_n $xcn $yc0 w $cn_w l $cn_w wmax 80 lmax 80
dev cap_cmim c_bp $xcb $ycb w $cbp_w l $cbp_w wmax 80 lmax 80

# ================= diode row: tap | dummy | M_DA M_SKR M_DB | dummy | tap =================
# M_SKR between the two halves of the stack, near its centroid; M_DA's and M_DB's gates contacted below (IREF),
# M_SKR's above (VBN)
set yt 3.0                                ;# a gate-on-top device placed at yt has its Activ at yt+0.18..yt+4.18
set pitch [expr {$ml + 0.38}]
set tapw 0.6
set xm0 [expr {$xc0 + $cs + 3.2}]         ;# left tap
lassign [nrow [expr {$xm0 + $tapw + 0.4}] $yt [list dum_l 1 t m_da $da_nf b m_skr 1 t m_db $db_nf b dum_r 1 t]] \
    xdl xdle xda xdae xsk xske xdb xdbe xdr xdre
set xm1 [expr {$xdre + 0.4 + $tapw}]      ;# right edge of the right tap
row_end $xm0 $xm0 $xdle $yt
row_end [expr {$xm1 - $tapw}] $xdr $xm1 $yt
# VSS: M_SKR's and M_DB's sources and the dummies' strips on one Metal3 strap, out to both sides
set vs1 [expr {$yt + 0.45}]
set vs2 [expr {$yt + 1.25}]
set xsv [expr {$xc0 + $cs + 0.6}]          ;# C_SFB's top-plate stack (VSFB), 0.6 um off its bottom plate
set xlane [expr {$xsv + 2.1}]             ;# the VSS riser (Metal4) between it and the row
set xcnv [expr {$xcn - 2.6}]              ;# C_N's bottom plate comes down here
foreach {x strips} [list $xdl {0 1} $xsk {1} $xdb [evens $db_nf] $xdr {0 1}] {
    strap $x $pitch $strips $vs1 $vs2 $xlane [expr {$xcnv + 1.6}]
}
# DM: M_DA's sources and M_DB's drains, over M_SKR
set dm1 [expr {$yt + 1.65}]
set dm2 [expr {$yt + 2.45}]
strap $xda $pitch [odds $da_nf] $dm1 $dm2 $xda $xdbe
strap $xdb $pitch [odds $db_nf] $dm1 $dm2 $xda $xdbe
# M_SKR's drain (VR): a Metal3 pad under the VR riser (Metal4)
set vd1 [expr {$yt + 2.8}]
set vd2 [expr {$yt + 3.6}]
set xvr [expr {$xsk - 0.1}]
strap $xsk $pitch {0} $vd1 $vd2 $xvr [expr {$xvr + 0.6}]
r via3 [expr {$xvr + 0.1}] [expr {$vd1 + 0.1}] [expr {$xvr + 0.5}] [expr {$vd2 - 0.1}]
# IREF line below (Metal2): the stack's gates, and M_DA's drains (the diode) down their Metal2 strips
set ir1 [expr {$yt - 1.1}]
set ir2 [expr {$yt - 0.5}]
foreach x [list $xda $xdb] {
    r m1 [expr {$x + 0.15}] $ir1 [expr {$x + 0.79}] [expr {$yt - 0.05}]
    r via1 [expr {$x + 0.25}] [expr {$ir1 + 0.1}] [expr {$x + 0.69}] [expr {$ir2 - 0.1}]
}
foreach i [evens $da_nf] {
    set x [expr {$xda + $i * $pitch}]
    r m2 [expr {$x + 0.05}] $ir1 [expr {$x + 0.25}] [expr {$yt + 0.4}]
}
# VBN line above (Metal2): M_SKR's gate
set vn1 [expr {$yt + 4.9}]
set vn2 [expr {$yt + 5.5}]
r m1 [expr {$xsk + 0.15}] [expr {$yt + 4.35}] [expr {$xsk + 0.79}] $vn2
r via1 [expr {$xsk + 0.25}] [expr {$vn1 + 0.1}] [expr {$xsk + 0.69}] [expr {$vn2 - 0.1}]

# ---- R_N left of the row: IREF at its foot, VBN at its head ----
set xrn [expr {$xc0 + $cs + 0.8}]
set b [dev rppd r_n $xrn [expr {$ir1 + 0.1}] w $rn_w l $rn_l guard 0 bar 0]
set rn_top [lindex $b 3]
r m2 $xrn [expr {$rn_top - 0.4}] [expr {$xrn + $rn_w}] $vn2
# VBN: the line on to a stack up to C_N's top plate
set xvn [expr {$xcn - 2.8}]
r m2 $xrn $vn1 [expr {$xvn + 1.8}] $vn2
stack $xvn [expr {$vn1 - 0.6}] [expr {$xvn + 1.8}] [expr {$vn2 + 0.6}] 2 6
r m6 $xvn [expr {$vn1 - 0.6}] [expr {$xcn + 2.0}] [expr {$vn2 + 0.6}]
# VSS: C_N's bottom plate down to the row's strap
r m5 $xcnv [expr {$vs1 - 0.4}] [expr {$xcn + 0.6}] [expr {$yc0 + 1.2}]
r via4 [expr {$xcnv + 0.25}] [expr {$vs1 - 0.15}] [expr {$xcnv + 1.35}] [expr {$vs2 + 0.15}]
r m4 $xcnv [expr {$vs1 - 0.4}] [expr {$xcnv + 1.6}] [expr {$vs2 + 0.4}]
r via3 [expr {$xcnv + 0.25}] [expr {$vs1 + 0.1}] [expr {$xcnv + 1.35}] [expr {$vs2 - 0.1}]

# ---- R_F on the left edge: IREF at its foot on the IREF line, VBG at its head ----
set xrf 1.0
set b [dev rppd r_f $xrf [expr {$ir1 + 0.1}] w $rf_w l $rf_l guard 0 bar 0]
set rf_top [lindex $b 3]
r m2 [expr {$xrf - 0.2}] $ir1 $xdbe $ir2
# VBG: the head stacked up to C_G's top plate (TopMetal1), away from every VBN wire
set yvg [expr {$rf_top + 0.4}]
r m2 [expr {$xrf + 0.05}] [expr {$rf_top - 0.4}] [expr {$xrf + $rf_w - 0.05}] $yvg
stack 0.3 $yvg 2.3 [expr {$yvg + 2.0}] 2 6
r m6 0.3 $yvg [expr {$xc0 + 2.0}] [expr {$yvg + 2.0}]

# ================= replica follower M_SFR in its isolated p-well =================
set xi [expr {$xm0 + 0.4}]                ;# the nBuLay square (D_ISR)
set yi [expr {$vn2 + 1.5}]
box values ${xi}um ${yi}um [expr {$xi + $iso_w}]um [expr {$yi + $iso_w}]um
sg13g2::deep_nwell_draw
# the kit's procedure overlaps the nBuLay by 0.365 um with its n-well ring; the deck's nmosi.d wants 0.62 um
foreach {a b c d} [list 0 0 0.7 $iso_w  [expr {$iso_w - 0.7}] 0 $iso_w $iso_w  0 0 $iso_w 0.7  0 [expr {$iso_w - 0.7}] $iso_w $iso_w] {
    r nwell [expr {$xi + $a}] [expr {$yi + $b}] [expr {$xi + $c}] [expr {$yi + $d}]
}
# M_SFR with the generator's p-tap ring (guard 1), flattened into this cell: its body is then the ring, wired to
# VR. Left as a subcell with no ring, its body was an unnamed piece; with the ring, every subcell's substrate
# capacitance came out on VR. Gates contacted at both ends (guard 1 with one end only gave pSD.j).
# Strip i at xs + 0.51 + i * pitch; the ring 0.3 um wide, 0.15 um outside the device.
set xs [expr {$xi + 1.5}]                 ;# its ring 1.35 um inside the nBuLay (nmosi.b: 1.24 um)
set ys [expr {$yi + 1.5}]
set b [dev sg13_lv_nmos m_sfr $xs $ys w $sfr_w l $ml nf $sfr_nf guard 1 conn_gates 1 viagate 0 topc 1 botc 1]
select cell m_sfr
flatten -doinplace
select clear
box values [lindex $b 0]um [lindex $b 1]um [lindex $b 2]um [lindex $b 3]um
erase labels
set xse [expr {$xs + 0.36 + $sfr_nf * $pitch + 0.36}]   ;# inner edge of the ring's right side
set yga [expr {$ys + 0.59 + $sfr_w + 0.14}]             ;# the upper gate strap's lower edge
# drains (even strips) to the upper gate strap: Metal1 bridges, the diode
foreach i {0 2 4} {
    set xc [expr {$xs + 0.51 + $i * $pitch}]
    r m1 [expr {$xc - 0.15}] [expr {$yga - 0.3}] [expr {$xc + 0.15}] [expr {$yga + 0.1}]
}
# VR: sources (odd strips) on a Metal3 strap out to a pad on the ring's right side
set vr1 [expr {$ys + 0.9}]
set vr2 [expr {$ys + 1.7}]
set xpt [expr {$xs + 0.36 + $sfr_nf * $pitch + 0.58}]  ;# the ring's right side (its Metal1), a pad outside
strap [expr {$xs + 0.36}] $pitch {1 3} $vr1 $vr2 [expr {$xs + 1.0}] [expr {max($xpt + 1.1, $xvr + 0.6)}]
r m1 $xpt $vr1 [expr {$xpt + 1.1}] $vr2
r via1 [expr {$xpt + 0.3}] [expr {$vr1 + 0.1}] [expr {$xpt + 0.9}] [expr {$vr2 - 0.1}]
r m2 [expr {$xpt + 0.2}] $vr1 [expr {$xpt + 1.1}] $vr2
r via2 [expr {$xpt + 0.4}] [expr {$vr1 + 0.1}] [expr {$xpt + 0.8}] [expr {$vr2 - 0.1}]
# VR riser from M_SKR's drain up to the strap
r m4 $xvr $vd1 [expr {$xvr + 0.6}] $vr2
r via3 [expr {$xvr + 0.1}] [expr {$vr1 + 0.1}] [expr {$xvr + 0.5}] [expr {$vr2 - 0.1}]
# VSFB: the drains on a Metal3 strap
set sf1 [expr {$ys + 2.4}]
set sf2 [expr {$ys + 3.2}]
strap [expr {$xs + 0.36}] $pitch {0 2 4} $sf1 $sf2 $xs $xse
# ---- R_T right of the well: VSFB at its foot, VDD at its head ----
set xrt [expr {$xi + $iso_w + 1.4}]
set b [dev rppd r_t $xrt [expr {$sf1 - 0.1}] w $rt_w l $rt_l guard 0 bar 0]
set rt_top [lindex $b 3]
r m2 $xrt $sf1 [expr {$xrt + $rt_w}] $sf2
r via2 [expr {$xrt + 0.2}] [expr {$sf1 + 0.1}] [expr {$xrt + $rt_w - 0.2}] [expr {$sf2 - 0.1}]
# VSFB line (Metal3): from C_SFB's stack on the left through the drains to R_T
r m3 $xsv $sf1 [expr {$xrt + $rt_w}] $sf2
stack $xsv [expr {$sf1 - 0.6}] [expr {$xsv + 1.8}] [expr {$sf2 + 0.6}] 3 6
r m6 [expr {$xc0 + $cs - 6.0}] [expr {$sf1 - 0.6}] [expr {$xsv + 1.8}] [expr {$sf2 + 0.6}]

# ================= supplies between the capacitor rows =================
set vd_1 [expr {$yc0 + $cs + 0.4}]        ;# VDD line, Metal3
set vd_2 [expr {$vd_1 + 1.0}]
set vs_1 [expr {$vd_2 + 0.4}]             ;# VSS line, Metal4
set vs_2 [expr {$vs_1 + 1.0}]
r m3 [expr {$xc0 + 4.0}] $vd_1 [expr {$xcn + $cns}] $vd_2
# C_SFB's bottom plate (VDD) up to the VDD line
set xt [expr {$xc0 + 4.0}]
r m5 $xt [expr {$yc0 + $cs - 0.6}] [expr {$xt + 3.0}] $vd_2
r via4 [expr {$xt + 0.25}] [expr {$vd_1 + 0.1}] [expr {$xt + 2.75}] [expr {$vd_2 - 0.1}]
r m4 $xt $vd_1 [expr {$xt + 3.0}] $vd_2
r via3 [expr {$xt + 0.25}] [expr {$vd_1 + 0.1}] [expr {$xt + 2.75}] [expr {$vd_2 - 0.1}]
# C_G's bottom plate (VSS) down to the VSS line, which runs to the riser left of the diode row
set xt [expr {$xc0 + 16.0}]
r m5 $xt $vs_1 [expr {$xt + 3.0}] [expr {$ycg + 0.6}]
r via4 [expr {$xt + 0.25}] [expr {$vs_1 + 0.1}] [expr {$xt + 2.75}] [expr {$vs_2 - 0.1}]
r m4 $xt $vs_1 [expr {$xlane + 0.8}] $vs_2
r m4 $xlane $vs1 [expr {$xlane + 0.8}] $vs_2
r via3 [expr {$xlane + 0.1}] [expr {$vs1 + 0.1}] [expr {$xlane + 0.7}] [expr {$vs2 - 0.1}]
# the well's n-tap ring (top side) and R_T's head up to the VDD line
set yr [expr {$yi + $iso_w + 0.03}]
set xv [expr {$xi + $iso_w - 1.2}]
r m1 $xv [expr {$yr - 0.3}] [expr {$xv + 0.8}] [expr {$yr + 0.3}]
r via1 [expr {$xv + 0.2}] [expr {$yr - 0.2}] [expr {$xv + 0.6}] [expr {$yr + 0.2}]
r m2 $xv [expr {$yr - 0.3}] [expr {$xv + 0.8}] [expr {$yr + 0.3}]
r via2 [expr {$xv + 0.2}] [expr {$yr - 0.2}] [expr {$xv + 0.6}] [expr {$yr + 0.2}]
r m3 $xv [expr {$yr - 0.3}] [expr {$xv + 0.8}] $vd_2
r m2 $xrt [expr {$rt_top - 0.4}] [expr {$xrt + $rt_w}] [expr {$rt_top + 0.4}]
r via2 [expr {$xrt + 0.2}] [expr {$rt_top - 0.3}] [expr {$xrt + $rt_w - 0.2}] [expr {$rt_top + 0.3}]
r m3 $xrt [expr {$rt_top - 0.4}] [expr {$xrt + $rt_w}] $vd_2

# ================= bleeder reference: R_BP, M_BP and the M_BC row between C_N and C_BP =================
set yq1 [expr {$vs_2 - 0.8}]              ;# VBPD line, Metal3, above the VDD line
set yq2 [expr {$yq1 + 0.8}]
# R_BP: VBPD at its foot, VBP at its head, stacked up to C_BP's top plate
set xrb [expr {$xcn + 3.0}]
set b [dev rppd r_bp $xrb $yq1 w $rbp_w l $rbp_l guard 0 bar 0]
set rb_top [lindex $b 3]
r m2 [expr {$xrb - 0.2}] $yq1 [expr {$xrb + $rbp_w + 0.2}] $yq2
r via2 [expr {$xrb - 0.1}] [expr {$yq1 + 0.1}] [expr {$xrb + $rbp_w + 0.1}] [expr {$yq2 - 0.1}]
set yvb [expr {$ycb + 1.0}]               ;# level with C_BP's plate, left of it
r m2 [expr {$xrb + 0.05}] [expr {$rb_top - 0.4}] [expr {$xrb + $rbp_w - 0.05}] $yvb
stack [expr {$xrb - 0.65}] $yvb [expr {$xrb + 1.15}] [expr {$yvb + 2.0}] 2 6
r m6 [expr {$xrb - 0.65}] $yvb [expr {$xcb + 2.0}] [expr {$yvb + 2.0}]
# M_BP: PMOS diode, gate below; its drain and gate on the VBPD line, its source and n-taps on VDD
set xq [expr {$xrb + 4.0}]
set yq [expr {$yq2 + 0.6}]
set b [dev sg13_lv_pmos m_bp $xq $yq w $bp_w l $bp_l nf 1 guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xqe [lindex $b 2]
set qtop [lindex $b 3]
r m1 [expr {$xq + 0.31}] [expr {$yq1 + 0.1}] [expr {$xq + 0.9}] [expr {$yq + 0.23}]
r via1 [expr {$xq + 0.36}] [expr {$yq1 + 0.2}] [expr {$xq + 0.8}] [expr {$yq2 - 0.2}]
r m2 [expr {$xq + 0.3}] $yq1 [expr {$xq + 0.9}] [expr {$yq + 0.6}]
r m2 [expr {$xq + 0.36}] $yq1 [expr {$xq + 0.56}] [expr {$yq + 1.0}]
r via2 [expr {$xq + 0.4}] [expr {$yq1 + 0.2}] [expr {$xq + 0.8}] [expr {$yq2 - 0.2}]
r m3 [expr {$xrb - 0.2}] $yq1 [expr {$xq + 0.9}] $yq2
ntap [expr {$xqe + 0.4}] [expr {$yq + 0.4}] [expr {$xqe + 1.0}] [expr {$qtop - 0.3}]
r nwell $xq $yq [expr {$xqe + 1.4}] $qtop
r m1 [expr {$xq + 1.19}] [expr {$yq + 2.0}] [expr {$xqe + 1.0}] [expr {$yq + 2.8}]
set xn [expr {$xqe + 0.4}]
r via1 [expr {$xn + 0.2}] [expr {$yq + 0.6}] [expr {$xn + 0.4}] [expr {$yq + 1.6}]
r m2 $xn [expr {$yq + 0.4}] [expr {$xn + 0.6}] [expr {$yq + 1.8}]
r via2 [expr {$xn + 0.2}] [expr {$yq + 0.6}] [expr {$xn + 0.4}] [expr {$yq + 1.6}]
r m3 $xn $vd_1 [expr {$xn + 0.6}] [expr {$yq + 1.8}]
# C_BP's bottom plate (VDD): a Metal4 riser at the right edge from the VDD line
set xt [expr {$xcn + $cns - 2.0}]
r via3 [expr {$xt + 0.25}] [expr {$vd_1 + 0.1}] [expr {$xt + 1.75}] [expr {$vd_2 - 0.1}]
r m4 $xt $vd_1 [expr {$xt + 2.0}] [expr {$ycb + 0.6}]
r m5 $xt [expr {$ycb - 2.0}] [expr {$xt + 2.0}] [expr {$ycb + 0.6}]
r via4 [expr {$xt + 0.25}] [expr {$ycb - 1.75}] [expr {$xt + 1.75}] [expr {$ycb - 0.25}]

# ---- the M_BC row right of M_BP: tap | dummy | M_BC1 M_BC2 M_BC3 | dummy | tap, gates above on VBG ----
set xbt [expr {$xqe + 2.4}]               ;# left tap, 1 um off M_BP's n-well
set ybc $yq
lassign [nrow [expr {$xbt + $tapw + 0.4}] $ybc [list dum_bl 1 t m_bc1 $bc1_nf t m_bc2 $bc2_nf t m_bc3 $bc3_nf t dum_br 1 t]] \
    xbl xble xc1 xc1e xc2 xc2e xc3 xc3e xbr xbre
set xbe [expr {$xbre + 0.4 + $tapw}]      ;# right edge of the right tap
row_end $xbt $xbt $xble $ybc
row_end [expr {$xbe - $tapw}] $xbr $xbe $ybc
# the stack's nodes on four Metal3 levels, the lower node (the source) on each device's even strips
set lv {}
foreach k {0 1 2 3} {lappend lv [expr {$ybc + 0.35 + 0.9 * $k}] [expr {$ybc + 0.95 + 0.9 * $k}]}
lassign $lv b1 b1t b2 b2t b3 b3t b4 b4t
foreach {x strips} [list $xbl {0 1} $xc3 [evens $bc3_nf] $xbr {0 1}] {
    strap $x $pitch $strips $b1 $b1t $xbl [expr {$xbe + 2.0}]
}
strap $xc3 $pitch [odds $bc3_nf] $b2 $b2t $xc2 $xc3e
strap $xc2 $pitch [evens $bc2_nf] $b2 $b2t $xc2 $xc3e
strap $xc2 $pitch [odds $bc2_nf] $b3 $b3t $xc1 $xc2e
strap $xc1 $pitch [evens $bc1_nf] $b3 $b3t $xc1 $xc2e
# VBPD: M_BC1's drains, over the left end to a Metal3 jog down to the VBPD line between R_BP and M_BP
set xj [expr {$xrb + 2.2}]
strap $xc1 $pitch [odds $bc1_nf] $b4 $b4t $xj $xc1e
r m3 $xj $yq1 [expr {$xj + 0.6}] $b4t
# VSS: the strap out to the right, down to C_N's bottom plate
set xt [expr {$xbe + 0.4}]
r m5 $xt [expr {$yc0 + $cs - 0.6}] [expr {$xt + 1.6}] [expr {$b1t + 0.3}]
r via4 [expr {$xt + 0.25}] [expr {$b1 - 0.05}] [expr {$xt + 1.35}] [expr {$b1t + 0.05}]
r m4 $xt [expr {$b1 - 0.3}] [expr {$xt + 1.6}] [expr {$b1t + 0.3}]
r via3 [expr {$xt + 0.25}] [expr {$b1 + 0.1}] [expr {$xt + 1.35}] [expr {$b1t - 0.1}]
# VBG: the gates on a Metal2 line, stacked at the left end up to a TopMetal1 tab from C_G's plate over R_BP and M_BP
set vg1 [expr {$ybc + $mw + 0.9}]
set vg2 [expr {$vg1 + 0.6}]
foreach x [list $xc1 $xc2 $xc3] {
    r m1 [expr {$x + 0.15}] [expr {$ybc + $mw + 0.35}] [expr {$x + 0.79}] $vg2
    r via1 [expr {$x + 0.25}] [expr {$vg1 + 0.1}] [expr {$x + 0.69}] [expr {$vg2 - 0.1}]
}
r m2 $xbt $vg1 $xc3e $vg2
stack $xbt [expr {$vg1 - 0.1}] [expr {$xbt + 1.8}] [expr {$vg2 + 1.3}] 2 6
r m6 [expr {$xc0 + $cgs - 2.0}] [expr {$vg1 - 0.1}] [expr {$xbt + 1.8}] [expr {$vg2 + 1.3}]

# ================= ports, in the schematic's order =================
pin IREF m2 [expr {$xrf + 3.0}] $ir1 [expr {$xrf + 5.0}] $ir2
pin VBN  m2 [expr {$xrn + $rn_w + 0.2}] $vn1 [expr {$xm0 - 0.2}] $vn2
pin VBG  m3 0.3 $yvg 2.3 [expr {$yvg + 2.0}]
pin VSFB m3 [expr {$xsv + 2.0}] $sf1 [expr {$xsv + 3.0}] $sf2
pin VBP  m3 [expr {$xrb - 0.65}] $yvb [expr {$xrb + 1.15}] [expr {$yvb + 2.0}]
pin VDD  m3 [expr {$xc0 + 8.0}] $vd_1 [expr {$xc0 + 12.0}] $vd_2
pin VSS  m4 $xlane [expr {$vs2 + 2.0}] [expr {$xlane + 0.8}] [expr {$vs2 + 4.0}]

# inner nets named as in the schematic (bias_sf_check probes VR), labelled but not ports
foreach {name layer x1 y1 x2 y2} [list VR m3 [expr {$xs + 1.2}] $vr1 [expr {$xs + 2.0}] $vr2 \
        VBPD m3 [expr {$xrb + 0.7}] $yq1 [expr {$xrb + 1.5}] $yq2 \
        DM m3 [expr {$xsk + 0.1}] $dm1 [expr {$xsk + 0.8}] $dm2 \
        BC1 m3 [expr {$xc2e - 0.8}] $b3 [expr {$xc2e - 0.1}] $b3t \
        BC2 m3 [expr {$xc3e - 0.8}] $b2 [expr {$xc3e - 0.1}] $b2t] {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# ================= write =================
select top cell
drc catchup
puts "magic_drc_count = [drc count total]"
file mkdir build/layout/bmx_bias.mag.d
cd build/layout/bmx_bias.mag.d
writeall force
gds write ../bmx_bias.gds
quit -noprompt

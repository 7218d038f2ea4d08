# bmx_sf: the drawn IF source follower (xschem/bmx_sf.sch), one layout for both sides, for IHP SG13G2, from the
# kit's Magic generators. Run from the project root (make build/layout/bmx_sf.gds):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bmx_sf.tcl
# Writes build/layout/bmx_sf.gds (EXTBlock over R_AC's body is added afterwards by layout/extblock.py).
#
# Floorplan (x right, y up; um):
#   left    C_AC (cap_cmim): bottom plate (Metal5) IN, top plate (TopMetal1) G, with a TopMetal1 tab out of its
#           top right corner onto the G via stack; R_AC, one straight rppd along its top edge, G at its right end
#           (over the stack), VSFB at its left end
#   right   the isolated p-well (nBuLay in an n-well ring tied to VDD, 16 x 24 um outside, the schematic's
#           D_ISO): M_SF in four rows of 20 fingers, two pairs whose gates meet on a G band between the rows, a
#           p-tap strip on OUT between the pairs; below it the sink row tap | dummy | M_SK | dummy | tap, VBN
#           on a Metal2 line under it
# Straps: each M_SF finger contacted on its middle 40 % only, OUT off one half of the contacts and VDD off the
# other through via stacks to a Metal3 strap each per row; VDD's straps run on to a Metal3 rail over the ring's
# right side, OUT's meet two Metal4 columns down to the sink, whose strips keep the generator's Metal2. G on
# Metal1/Metal2 only, beside OUT (its bootstrapped neighbour), away from VDD.

# ---- sizes: follow xschem/bmx_sf.sch ----
set sf_w   4.0    ;# M_SF finger width (320 um / 80)
set sf_l   0.26   ;# M_SF length
set sf_nf  20     ;# fingers per row, four rows: 80 (the row fits the 16 um well with the kit's 1.24 um nBuLay margin)
set sf_cov {diffcov 40 viasrc 0 viadrn 0}   ;# M_SF contacts: the middle 40 % of each finger, no generator vias
set sk_w   4.0    ;# M_SK finger width (100 um / 25)
set sk_l   0.26   ;# M_SK length: the bias diode's
set sk_nf  25     ;# M_SK fingers, one row
set dum_nf 2      ;# fingers of each end dummy of the sink
set cac_w  64.0   ;# C_AC, square (the generator clamps at 30 um unless wmax/lmax are raised)
set rac_w  0.5    ;# R_AC width
set rac_l  58.0   ;# R_AC length (30 kohm)
set iso_w  16.0   ;# D_ISO w: outer edge of the n-well ring across the rows
set iso_l  24.0   ;# D_ISO l: along the four rows
set ring   0.8    ;# n-well ring width: an n-tap of 0.32 um with 0.24 um of n-well either side
set nbl_in 0.1    ;# nBuLay edge inside the ring's outer edge: 0.7 um of nBuLay under the ring (nmosi.d: 0.62)
set nbl_act 1.24  ;# nBuLay enclosure of active in the isolated p-well (nmosi.b)

# the shared procedures (r, pin, dev, ptap, ntap, strap, evens, odds, rl_row, quad_gates)
source layout/procs.tcl
# a pad on each metal from m(lo) to m(hi) with the vias between them (a via stack)
proc stack {lo hi x1 y1 x2 y2} {
    for {set k $lo} {$k <= $hi} {incr k} {
        r m$k $x1 $y1 $x2 $y2
        if {$k > $lo} {
            r via[expr {$k - 1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
    }
}

# One M_SF row's straps (active from a up; dir 1 puts OUT's half of the contacts on top, -1 below): stacks up to
# Metal3 on the even strips (OUT) and the odd strips (VDD) from opposite halves, a Metal3 strap over each half,
# VDD's on to the rail at the right; returns the OUT strap's {y1 y2}. The generator's full-height strips with
# Metal2 on each put 85 fF from OUT to VDD, and the RF and LO ripple on OUT drove current through it that the
# follower's V_GS turned into intermodulation.
proc row_straps {x0 x1 a dir} {
    global sf_pitch sf_nf sf_w
    set c [expr {$a + $sf_w / 2.0}]
    foreach strips [list [evens $sf_nf] [odds $sf_nf]] side [list $dir [expr {-$dir}]] xb [list [expr {$x1 - 0.05}] [expr {$x1 + 0.5}]] {
        set y1 [expr {$c + $side * 0.1}]
        set y2 [expr {$c + $side * 0.72}]
        if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
        foreach i $strips {
            set xc [expr {$x0 + 0.15 + $i * $sf_pitch}]
            r m2 [expr {$xc - 0.13}] [expr {$y1 - 0.05}] [expr {$xc + 0.13}] [expr {$y2 + 0.05}]
            r m3 [expr {$xc - 0.15}] [expr {$y1 - 0.05}] [expr {$xc + 0.15}] [expr {$y2 + 0.05}]
            r via1 [expr {$xc - 0.1}] $y1 [expr {$xc + 0.1}] $y2
            r via2 [expr {$xc - 0.1}] $y1 [expr {$xc + 0.1}] $y2
        }
        set s1 [expr {$c + $side * 0.7}]
        set s2 [expr {$c + $side * 1.9}]
        if {$s1 > $s2} { lassign [list $s2 $s1] s1 s2 }
        r m3 [expr {$x0 + 0.05}] $s1 $xb $s2
        lappend straps [list $s1 $s2]
    }
    return [lindex $straps 0]
}

cellname rename (UNNAMED) bmx_sf

# ================= C_AC (left) =================
set b [dev cap_cmim c_ac 0 0 w $cac_w l $cac_w wmax 80 lmax 80]
set cx2 [lindex $b 2]
set cy2 [lindex $b 3]
set tp2 [expr {$cx2 - 0.8}]           ;# top plate's edge: the bottom plate (Metal5) is 0.8 um wider each side

# ================= the G stack, R_AC =================
# G: a TopMetal1 tab from the top plate's corner onto a via stack (Metal5 down to Metal2) beside the plate
set sx1 [expr {$cx2 + 0.4}]           ;# Metal5 pad 0.4 um from the bottom plate (M5.b)
set sx2 [expr {$sx1 + 2.0}]
set sy1 [expr {$cy2 - 1.8}]           ;# TopMetal1 1.8 um wide (TM1.a: 1.64)
stack 2 5 $sx1 $sy1 $sx2 $cy2
r via5 [expr {$sx1 + 0.6}] [expr {$sy1 + 0.5}] [expr {$sx2 - 0.6}] [expr {$cy2 - 0.5}]
r m6 [expr {$tp2 - 2.0}] $sy1 $sx2 $cy2
# R_AC: one straight rppd along the plate's top edge, drawn upright and turned; G at its right end, over the
# stack, VSFB at its left end
set yr [expr {$cy2 + 0.8}]
set xre [expr {$sx1 + 0.6}]
set xrl [expr {$xre - $rac_l - 0.86}]
dev rppd r_ac 0 0 w $rac_w l $rac_l guard 0 bar 0
select cell r_ac
clockwise 90
move to ${xrl}um ${yr}um
select clear
r m2 [expr {$xre - 0.45}] $sy1 [expr {$xre + 0.05}] [expr {$yr + 0.45}]
# the G line (Metal2) from the stack to the riser up the well's left side
set xi  [expr {$sx2 + 1.0}]           ;# the ring's outer left edge
set yi2 [expr {$cy2 - 2.2}]           ;# the ring's outer top edge, under the G line
set yi1 [expr {$yi2 - $iso_l}]
set yg1 [expr {$yi2 + 0.6}]
set yg2 [expr {$yg1 + 0.6}]
set xg1 [expr {$xi + 0.7}]            ;# the riser: over the ring's inner edge, clear of the rows' first strips
set xg2 [expr {$xg1 + 0.5}]
r m2 $sx1 $yg1 $xg2 $yg2
# G labelled on its line (an inner net that benches probe, not a port)
box values [expr {$sx2 + 0.2}]um ${yg1}um [expr {$sx2 + 0.6}]um ${yg2}um
label G c m2

# ================= the isolated p-well and M_SF =================
# nBuLay, the n-well ring over its edge, the ring's n-tap (VDD) all round
set xi2 [expr {$xi + $iso_w}]
r dnwell [expr {$xi + $nbl_in}] [expr {$yi1 + $nbl_in}] [expr {$xi2 - $nbl_in}] [expr {$yi2 - $nbl_in}]
foreach {layer d1 d2} [list nwell 0 $ring nsd 0.24 0.56 m1 0.24 0.56 nsc 0.32 0.48] {
    r $layer [expr {$xi + $d1}] [expr {$yi1 + $d1}] [expr {$xi + $d2}] [expr {$yi2 - $d1}]
    r $layer [expr {$xi2 - $d2}] [expr {$yi1 + $d1}] [expr {$xi2 - $d1}] [expr {$yi2 - $d1}]
    r $layer [expr {$xi + $d1}] [expr {$yi1 + $d1}] [expr {$xi2 - $d1}] [expr {$yi1 + $d2}]
    r $layer [expr {$xi + $d1}] [expr {$yi2 - $d2}] [expr {$xi2 - $d1}] [expr {$yi2 - $d1}]
}
# four rows, centred in the well: pair (row 1 gate on top, row 2 gate below), p-tap strip, pair (rows 3, 4)
set sfw [expr {0.3 + $sf_nf * ($sf_l + 0.38)}]
set sf_pitch [expr {$sf_l + 0.38}]
set x0 [expr {$xi + ($iso_w - $sfw) / 2.0}]
set x1 [expr {$x0 + $sfw}]
set pair [expr {2 * $sf_w + 1.04}]    ;# a pair's active extent: 0.37 um of gate contact each, 0.3 um between
set tapz 1.5                          ;# the p-tap strip's zone between the pairs: 0.45 | 0.6 | 0.45
set ya [expr {$yi1 + ($iso_l - 2 * $pair - $tapz) / 2.0}]
if {$ya - $yi1 - $nbl_in < $nbl_act || $x0 - $xi - $nbl_in < $nbl_act} { error "M_SF rows do not fit the well" }
set k 0
set ybands {}
foreach yp [list $ya [expr {$ya + $pair + $tapz}]] {
    # lower row: gate contacted on top; upper row: gate contacted below; the two gate straps joined on Metal1
    # and under a Metal2 band (G) from the riser across the rows
    set b [dev sg13_lv_nmos m_sf$k $x0 [expr {$yp - 0.18}] w $sf_w l $sf_l nf $sf_nf guard 0 conn_gates 1 viagate 0 topc 1 botc 0 {*}$sf_cov]
    set yb [lindex $b 3]
    incr k
    dev sg13_lv_nmos m_sf$k $x0 [expr {$yb + 0.3}] w $sf_w l $sf_l nf $sf_nf guard 0 conn_gates 1 viagate 0 topc 0 botc 1 {*}$sf_cov
    incr k
    # flattened into the top cell: Magic makes the p-well of a GDS from each cell's own diffusion, so rows left
    # in their cells would each get a p-well of their own, apart from the tap's (bulks left floating)
    foreach row [list m_sf[expr {$k - 2}] m_sf[expr {$k - 1}]] {
        select cell $row
        flatten -doinplace -nolabels
        select clear
    }
    r m1 [expr {$x0 + 0.15}] [expr {$yb - 0.23}] [expr {$x1 - 0.15}] [expr {$yb + 0.53}]
    r via1 [expr {$x0 + 0.3}] [expr {$yb - 0.05}] [expr {$x1 - 0.3}] [expr {$yb + 0.35}]
    r m2 $xg1 [expr {$yb - 0.1}] [expr {$x1 - 0.2}] [expr {$yb + 0.4}]
    lappend ybands [expr {$yb - 0.1}]
    # OUT on the even strips, its half of the contacts beside the band; VDD on the odd strips, the other half
    foreach a [list $yp [expr {$yb + 0.67}]] dir {1 -1} {
        lappend outs [row_straps $x0 $x1 $a $dir]
    }
}
# G riser (Metal2) up the well's left side, from the lower band to the G line
r m2 $xg1 [lindex $ybands 0] $xg2 $yg2
# p-tap strip (OUT) between the pairs
set yt1 [expr {$ya + $pair + 0.45}]
set yt2 [expr {$yt1 + 0.6}]
ptap $x0 $yt1 $x1 $yt2

# VDD: a Metal3 rail over the ring's right side, stacked down to its n-tap, takes every VDD strap
set xv [expr {$x1 + 0.35}]
r m3 $xv [expr {$yi1 + 0.24}] [expr {$xi2 - 0.1}] [expr {$yi2 - 0.24}]
r m2 [expr {$xi2 - 0.56}] [expr {$yi1 + 0.24}] [expr {$xi2 - 0.24}] [expr {$yi2 - 0.24}]
r via1 [expr {$xi2 - 0.5}] [expr {$yi1 + 0.3}] [expr {$xi2 - 0.3}] [expr {$yi2 - 0.3}]
r via2 [expr {$xi2 - 0.5}] [expr {$yi1 + 0.3}] [expr {$xi2 - 0.3}] [expr {$yi2 - 0.3}]

# OUT: two Metal4 columns down the rows (drawn with the sink, which they reach), via3 on the OUT straps and a
# stack on the p-tap strip
set cw 1.6
set cols [list [expr {$x0 + $sfw / 4.0 - $cw / 2.0}] [expr {$x0 + 3.0 * $sfw / 4.0 - $cw / 2.0}]]
foreach c $cols {
    set c2 [expr {$c + $cw}]
    foreach s $outs { r via3 [expr {$c + 0.1}] [expr {[lindex $s 0] + 0.1}] [expr {$c2 - 0.1}] [expr {[lindex $s 1] - 0.1}] }
    stack 1 4 $c $yt1 $c2 $yt2
}

# ================= the sink row: tap | dummy | M_SK | dummy | tap =================
set tapw 0.6
set skw [expr {0.3 + $sk_nf * ($sk_l + 0.38)}]
set dmw [expr {0.3 + $dum_nf * ($sk_l + 0.38)}]
set sk_pitch [expr {$sk_l + 0.38}]
set kx0 $xi
set xd1 [expr {$kx0 + $tapw + 0.4}]
set ysk [expr {$yi1 - 2.0 - 4.55}]    ;# the row's top 2 um under the ring (NBL.e: 1 um from nBuLay)
set b [dev sg13_lv_nmos sk_dl $xd1 $ysk w $sk_w l $sk_l nf $dum_nf guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xd1e [lindex $b 2]
set sk_top [lindex $b 3]
set xk [expr {$xd1e + 0.5}]
set b [dev sg13_lv_nmos m_sk $xk $ysk w $sk_w l $sk_l nf $sk_nf guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xke [lindex $b 2]
set xd2 [expr {$xke + 0.5}]
set b [dev sg13_lv_nmos sk_dr $xd2 $ysk w $sk_w l $sk_l nf $dum_nf guard 0 conn_gates 1 viagate 0 topc 0 botc 1]
set xd2e [lindex $b 2]
set kx1 [expr {$xd2e + 0.4 + $tapw}]
# dummies: every terminal on one Metal1 plate with the taps (VSS)
r m1 $kx0 $ysk $xd1e $sk_top
r m1 $xd2 $ysk $kx1 $sk_top
ptap $kx0 $ysk [expr {$kx0 + $tapw}] $sk_top
ptap [expr {$kx1 - $tapw}] $ysk $kx1 $sk_top
# VSS on the odd strips (lower strap, over the dummies), OUT on the even strips (upper strap, under the columns)
set ak [expr {$ysk + 0.37}]
set h [expr {$sk_w / 2.0}]
set kv1 [expr {$ak + 0.3}]
set kv2 [expr {$ak + $h - 0.4}]
set ko1 [expr {$ak + $h + 0.4}]
set ko2 [expr {$ak + $sk_w - 0.3}]
strap $xk $sk_pitch [odds $sk_nf] $kv1 $kv2 $xd1 $xd2e
strap $xd1 $sk_pitch [evens $dum_nf] $kv1 $kv2 $xd1 $xd1e
strap $xd2 $sk_pitch [evens $dum_nf] $kv1 $kv2 $xd2 $xd2e
strap $xk $sk_pitch [evens $sk_nf] $ko1 $ko2 [expr {$xk + 0.05}] [expr {$xke - 0.05}]
# the OUT columns, from the top row's OUT strap down to the sink's OUT strap
foreach c $cols {
    r m4 $c $ko1 [expr {$c + $cw}] [lindex $outs end 1]
    r via3 [expr {$c + 0.1}] [expr {$ko1 + 0.1}] [expr {$c + $cw - 0.1}] [expr {$ko2 - 0.1}]
}
# VBN: the gate strap (Metal1) down to a Metal2 line under the row
set ygs [expr {$ysk + 0.15}]
set vb1 [expr {$ygs - 1.05}]
set vb2 [expr {$ygs - 0.45}]
r m1 [expr {$xk + 0.2}] $vb1 [expr {$xke - 0.2}] [expr {$ygs + 0.08}]
r via1 [expr {$xk + 0.3}] [expr {$vb1 + 0.1}] [expr {$xke - 0.3}] [expr {$vb2 - 0.1}]
r m2 [expr {$xk + 0.2}] $vb1 [expr {$xke - 0.2}] $vb2

# ================= ports, in the schematic's order =================
# IN: the bottom plate, at the left edge; VSFB: a Metal2 pad over R_AC's left terminal (the generator's own
# pad is under the Metal2 minimum area, M2.d, as is the right one, under the G bridge)
pin IN m5 0 [expr {$cy2 / 2 - 2.5}] 0.6 [expr {$cy2 / 2 + 2.5}]
set co [lindex $cols 1]
pin OUT m4 $co $ko1 [expr {$co + $cw}] $ko2
pin VSFB m2 [expr {$xrl - 1.0}] $yr [expr {$xrl + 0.4}] [expr {$yr + $rac_w}]
pin VBN m2 [expr {$xke - 1.2}] $vb1 [expr {$xke - 0.2}] $vb2
pin VDD m3 $xv [expr {$yi2 - 1.24}] [expr {$xi2 - 0.1}] [expr {$yi2 - 0.24}]
pin VSS m3 [expr {$xd1}] $kv1 [expr {$xd1e}] $kv2

# ================= write =================
select top cell
drc catchup
puts "magic_drc_count = [drc count total]"
file mkdir build/layout/bmx_sf.mag.d
cd build/layout/bmx_sf.mag.d
writeall force
gds write ../bmx_sf.gds
quit -noprompt

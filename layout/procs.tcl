# BOUMIX layout: the few procedures that every block's Magic script sources (a rectangle, a labelled port,
# a generated device at a point, taps, a source/drain strap, finger lists, a row of rppd loads, an ABBA quad's gate lines); each script
# draws its own block.
proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
}
proc dev {gen name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    set b [box values]
    select clear
    return $b
}
# substrate tap: p+ diffusion with its contact and Metal1
proc ptap {x1 y1 x2 y2} {
    r psd $x1 $y1 $x2 $y2
    r psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    r m1 $x1 $y1 $x2 $y2
}
# n-well tap: n+ diffusion with its contact and Metal1, in an n-well
proc ntap {x1 y1 x2 y2} {
    r nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    r nsd $x1 $y1 $x2 $y2
    r nsc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    r m1 $x1 $y1 $x2 $y2
}
# via2 on every listed source/drain strip of a MOS row, under one Metal3 strap from xa to xb
proc strap {x0 pitch strips y1 y2 xa xb} {
    foreach i $strips {
        set xc [expr {$x0 + 0.15 + $i * $pitch}]
        r via2 [expr {$xc - 0.1}] [expr {$y1 + 0.1}] [expr {$xc + 0.1}] [expr {$y2 - 0.1}]
    }
    r m3 $xa $y1 $xb $y2
}
proc evens {n} { set l {}; for {set i 0} {$i <= $n} {incr i 2} {lappend l $i}; return $l }
proc odds  {n} { set l {}; for {set i 1} {$i <= $n} {incr i 2} {lappend l $i}; return $l }
# a row of rppd loads side by side, in the order of names and nets: D an end dummy with both ends on VDD, P and N
# down to their drain lines on Metal3 (p and n: each line's {y1 y2}); every segment's top end on Metal2 to the
# VDD bar above; returns the row's top
proc rl_row {names nets x0 y0 seg gap l p n} {
    set k 0
    foreach name $names net $nets {
        set rx [expr {$x0 + $k * ($seg + $gap)}]
        set b [dev rppd $name $rx $y0 w $seg l $l guard 0 bar 0]
        set y2 [lindex $b 3]
        r m2 $rx [expr {$y2 - 0.3}] [expr {$rx + $seg}] [expr {$y2 + 0.8}]
        if {$net eq "D"} {
            r m2 $rx $y0 [expr {$rx + $seg}] $y2
        } else {
            if {$net eq "P"} {lassign $p t1 t2} else {lassign $n t1 t2}
            r m2 $rx $t1 [expr {$rx + $seg}] [expr {$y0 + 0.3}]
            r via2 [expr {$rx + 0.1}] [expr {$t1 + 0.1}] [expr {$rx + $seg - 0.1}] [expr {$t2 - 0.1}]
        }
        incr k
    }
    return $y2
}
# an A B B A quad's gates: the B halves (xb1..xb1e, xb2..xb2e) contacted below on the line ln1..ln2 under ygb, the
# A halves above on lp1..lp2 over ygt, each through its gate strap (Metal1) and via1; returns {ln1 ln2 lp1 lp2}
proc quad_gates {xb1 xb1e xb2 xb2e xa1 xa1e xa2 xa2e ygb ygt} {
    set ln1 [expr {$ygb - 1.05}]
    set ln2 [expr {$ygb - 0.45}]
    set lp1 [expr {$ygt + 0.45}]
    set lp2 [expr {$ygt + 1.05}]
    foreach {xi xe} [list $xb1 $xb1e $xb2 $xb2e] {
        r m1 [expr {$xi + 0.2}] $ln1 [expr {$xe - 0.2}] [expr {$ygb + 0.08}]
        r via1 [expr {$xi + 0.3}] [expr {$ln1 + 0.1}] [expr {$xe - 0.3}] [expr {$ln2 - 0.1}]
    }
    foreach {xi xe} [list $xa1 $xa1e $xa2 $xa2e] {
        r m1 [expr {$xi + 0.2}] [expr {$ygt - 0.08}] [expr {$xe - 0.2}] $lp2
        r via1 [expr {$xi + 0.3}] [expr {$lp1 + 0.1}] [expr {$xe - 0.3}] [expr {$lp2 - 0.1}]
    }
    return [list $ln1 $ln2 $lp1 $lp2]
}

# Drawing procedures shared by the cell scripts in layout/. A script sets ::topcell to its cell's
# name before sourcing this file; device cells are named TOP_NAME, so that two cells drawn in
# one folder never share a subcell.

# cells are made fresh, so that a .mag left by an earlier run is never drawn over
proc fresh {cell} {
    cellname create $cell
    load $cell
}
proc sub {cell} { return "${::topcell}_$cell" }

proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc r {layer x0 y0 x1 y1} {
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}
proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack up to met4
proc stack {x y from} {
    if {$from eq "m1"} { sq m1 $x $y 0.56; sq via1 $x $y 0.26 }
    sq m2 $x $y 0.56; sq via2 $x $y 0.28
    sq m3 $x $y 0.5; sq via3 $x $y 0.32
    sq m4 $x $y 0.5
}

# terminal positions and extents of the cells
array set term {}
array set ext {}

# mosfet with source strap on the even stripes at the top, drain strap on the odd ones
# at the bottom and the gate stack above the ring; so and go move the stacks apart where
# two cells share a column, tie puts the source on the ring
proc mos {cell model W L nf {so 0.9} {go 0} {tie 1}} {
    global term ext
    set wf [expr {double($W) / $nf}]
    set P [expr {$L + 0.29}]
    if {[string match n* $model]} {
        set c 0.155; set g0 0.16; set g1 0.39; set yh 0.84
    } else {
        set c 0.18; set g0 0.205; set g1 0.435; set yh 0.92
    }
    set yt [expr {$wf / 2 - $c}]
    set yb [expr {-$wf / 2 - $c}]
    set x0 [expr {-$nf * $P / 2}]
    set rx [expr {-$x0 + 0.57}]
    fresh [sub $cell]
    box 0 0 0 0
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $wf l $L nf $nf guard 1 topc 1 botc 0 viagl 100 viagr 100 viagt 0 viagb 0]]

    r m1 [expr {$x0 + 0.1}] [expr {$yt + $g0}] [expr {-$x0 - 0.1}] [expr {$yt + $g1}]
    set yg [expr {$wf / 2 + $yh + 0.5}]
    r m1 [expr {$go - 0.15}] [expr {$yt + $g0}] [expr {$go + 0.15}] $yg
    stack $go $yg m1

    # on a narrow short device the drain pad drops below the source pad, which would sit
    # beside it
    set ys [expr {$yt - 0.17}]
    set yc [expr {$yb + 0.17}]
    set yd $yc
    if {$P < 0.46 && $ys - $yd < 0.46} { set yd [expr {$ys - 0.5}] }
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $P}]
        if {$k % 2 == 0} {
            sq m1 $x $ys 0.32; sq via1 $x $ys 0.26; set lasts $x
        } else {
            if {$yd != $yc} { r m1 [expr {$x - 0.115}] $yd [expr {$x + 0.115}] $yc }
            sq m1 $x $yd 0.32; sq via1 $x $yd 0.26
            if {![info exists firstd]} { set firstd $x }
        }
    }
    set xs [expr {-$rx - $so}]
    set xd [expr {$rx + $so}]
    r m2 [expr {$xs - 0.28}] [expr {$ys - 0.17}] [expr {$lasts + 0.16}] [expr {$ys + 0.17}]
    r m2 [expr {$firstd - 0.16}] [expr {$yd - 0.17}] [expr {$xd + 0.28}] [expr {$yd + 0.17}]
    stack $xs $ys m2
    stack $xd $yd m2
    set term($cell) [list S [list $xs $ys] D [list $xd $yd] G [list $go $yg]]
    if {$tie} {
        sq m1 [expr {-$rx}] $ys 0.32; sq via1 [expr {-$rx}] $ys 0.26
    } else {
        # an untied body's stack goes on the ring above the drain strap where that strap
        # runs through the ring's middle
        set ybody [expr {abs($yd) < 0.5 ? $wf / 2 + 0.45 : 0}]
        stack $rx $ybody m1
        lappend term($cell) B [list $rx $ybody]
    }
    set ext($cell) [list [expr {$xs - 0.3}] [expr {-$wf / 2 - $yh}] [expr {$xd + 0.3}] [expr {$yg + 0.3}]]
    save [sub $cell]
}

# dummy mosfet, every terminal on the body
proc dummy {cell model W L} {
    global term ext
    set P [expr {$L + 0.29}]
    set c [expr {[string match n* $model] ? 0.155 : 0.18}]
    set g0 [expr {[string match n* $model] ? 0.16 : 0.205}]
    set g1 [expr {[string match n* $model] ? 0.39 : 0.435}]
    set yh [expr {[string match n* $model] ? 0.84 : 0.92}]
    set yt [expr {$W / 2.0 - $c}]
    set yb [expr {-$W / 2.0 - $c}]
    set rx [expr {$P / 2 + 0.57}]
    fresh [sub $cell]
    box 0 0 0 0
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $W l $L nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100 viagt 0 viagb 0]]
    r m1 [expr {-$rx}] [expr {$yt + $g0}] $rx [expr {$yt + $g1}]
    set ys [expr {$yt - 0.17}]
    set yd [expr {$yb + 0.17}]
    foreach {x y} [list [expr {-$P / 2}] $ys [expr {$P / 2}] $yd [expr {-$rx}] $ys $rx $yd] {
        sq m1 $x $y 0.32; sq via1 $x $y 0.26
    }
    r m2 [expr {-$rx - 0.16}] [expr {$ys - 0.17}] [expr {-$P / 2 + 0.16}] [expr {$ys + 0.17}]
    r m2 [expr {$P / 2 - 0.16}] [expr {$yd - 0.17}] [expr {$rx + 0.16}] [expr {$yd + 0.17}]
    stack [expr {-$rx}] 0 m1
    set term($cell) [list B [list [expr {-$rx}] 0]]
    set ext($cell) [list [expr {-$rx - 0.6}] [expr {-$W / 2.0 - $yh}] [expr {$rx + 0.6}] [expr {$W / 2.0 + $yh}]]
    save [sub $cell]
}

# res_high_po bars in one ring; each bar is d (dummy on the ring) or {top bottom} ends,
# each - (linked), net:u (stack on the pad) or net:l and net:r (strap out of the ring)
proc resarr {cell wname w l roles links} {
    global term ext
    set nx [llength $roles]
    set pitch [expr {$w + 0.48}]
    set hw [expr {$w / 2 - 0.05}]
    set yp [expr {$l / 2 + 1.0}]
    set oe [expr {($nx - 1) / 2.0 * $pitch + $w / 2}]
    set rs [expr {$oe + 0.565}]
    fresh [sub $cell]
    box 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_${wname}_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_${wname}_defaults] \
        [list w $w l $l nx $nx guard 1 viagl 100 viagr 100 viagt 0 viagb 0]]
    set t {}
    for {set k 0} {$k < $nx} {incr k} {
        set x [expr {($k - ($nx - 1) / 2.0) * $pitch}]
        set role [lindex $roles $k]
        if {$role eq "d"} {
            set xr [expr {$x < 0 ? -$rs : $rs}]
            foreach y [list $yp [expr {-$yp}]] {
                r m1 [expr {min($x, $xr)}] [expr {$y - 0.15}] [expr {max($x, $xr)}] [expr {$y + 0.15}]
            }
            continue
        }
        foreach end {0 1} y [list $yp [expr {-$yp}]] {
            set spec [lindex $role $end]
            if {$spec eq "-"} continue
            lassign [split $spec :] net side
            if {$side eq "u"} {
                stack $x $y m1
                lappend t $net [list $x $y]
            } else {
                set xo [expr {$side eq "l" ? -$rs - 1.2 : $rs + 1.2}]
                sq m1 $x $y 0.32; sq via1 $x $y 0.26
                r m2 [expr {min($x, $xo) - 0.16}] [expr {$y - 0.17}] [expr {max($x, $xo) + 0.16}] [expr {$y + 0.17}]
                stack $xo $y m2
                lappend t $net [list $xo $y]
            }
        }
    }
    # series links
    foreach link $links {
        lassign $link a b end layer
        set xa [expr {($a - ($nx - 1) / 2.0) * $pitch}]
        set xb [expr {($b - ($nx - 1) / 2.0) * $pitch}]
        set y [expr {$end eq "top" ? $yp : -$yp}]
        if {$layer eq "m1"} {
            r m1 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
        } else {
            foreach x [list $xa $xb] { sq m1 $x $y 0.32; sq via1 $x $y 0.26 }
            r m2 [expr {$xa - 0.16}] [expr {$y - 0.17}] [expr {$xb + 0.16}] [expr {$y + 0.17}]
        }
    }
    stack [expr {-$rs}] [expr {$yp + 1.0}] m1
    lappend t vssa [list [expr {-$rs}] [expr {$yp + 1.0}]]
    set term($cell) $t
    set ext($cell) [list [expr {-$rs - 1.8}] [expr {-$l / 2 - 2.9}] [expr {$rs + 1.8}] [expr {$l / 2 + 2.9}]]
    save [sub $cell]
}

# mim capacitor
proc mim {cell side} {
    global ext
    fresh [sub $cell]
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side]]
    set ext($cell) [list [expr {-$side / 2.0 - 0.93}] [expr {-$side / 2.0 - 0.2}] \
        [expr {$side / 2.0 + 0.93}] [expr {$side / 2.0 + 0.2}]]
    save [sub $cell]
}

# next x of a row of cells placed left to right, 1.5 um apart, from the global x
proc next {cell} {
    global x ext
    set x0 [expr {$x - [lindex $ext($cell) 0]}]
    set x [expr {$x0 + [lindex $ext($cell) 2] + 1.5}]
    return $x0
}

# placement in the top cell; stubs are collected per net, met4 from the top row
# and met2 from the bottom row, so that the two rows never share a stub layer
array set stubs {}
proc place {cell inst x y nets layer} {
    global term stubs
    load $::topcell
    box [q $x]um [q $y]um [q $x]um [q $y]um
    getcell [sub $cell] child 0 0
    identify $inst
    foreach {role pos} $term($cell) {
        set net [expr {[dict exists $nets $role] ? [dict get $nets $role] : $role}]
        lappend stubs($net) [list [expr {$x + [lindex $pos 0]}] [expr {$y + [lindex $pos 1]}] $layer]
    }
}
proc placecap {cell x y side top bottom below} {
    global stubs
    load $::topcell
    box [q $x]um [q $y]um [q $x]um [q $y]um
    getcell [sub $cell] child 0 0
    set h [expr {$side / 2.0}]
    foreach net [list $top $bottom] sx [list [expr {$x - $h + 0.2}] [expr {$x + $h + 0.67}]] {
        if {$below} {
            lappend stubs($net) [list $sx [expr {$y - $h + 0.5}] m4]
        } else {
            # a bottom-row cap comes down to met2 just above its plates
            set sy [expr {$y + $h + 2.0}]
            r m4 [expr {$sx - 0.2}] [expr {$y + $h - 0.5}] [expr {$sx + 0.2}] $sy
            sq m4 $sx $sy 0.5; sq via3 $sx $sy 0.32; sq m3 $sx $sy 0.5; sq via2 $sx $sy 0.28; sq m2 $sx $sy 0.56
            lappend stubs($net) [list $sx $sy m2]
        }
    }
}

# routing channel: one met3 track per net, from y0 upwards at the given pitch, spanning only
# its stubs; stubs arrive in met4 (from above) or met2 (from below). Nets in ports get a port
# label at the left end of their track, numbered from first.
proc tracks {nets y0 pitch ports {first 1}} {
    global stubs
    load $::topcell
    set i 0
    set n [expr {$first - 1}]
    foreach net $nets {
        set yt [expr {$y0 + $i * $pitch}]
        incr i
        set xs {}
        foreach s $stubs($net) {
            lassign $s sx sy layer
            lappend xs $sx
            r $layer [expr {$sx - 0.2}] [expr {min($sy, $yt)}] [expr {$sx + 0.2}] [expr {max($sy, $yt)}]
            sq m3 $sx $yt 0.5
            if {$layer eq "m4"} { sq via3 $sx $yt 0.32; sq m4 $sx $yt 0.5 } else { sq via2 $sx $yt 0.28; sq m2 $sx $yt 0.56 }
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        r m3 $x0 [expr {$yt - 0.2}] $x1 [expr {$yt + 0.2}]
        if {$net in $ports} {
            incr n
            box [q $x0]um [q [expr {$yt - 0.2}]]um [q [expr {$x0 + 0.4}]]um [q [expr {$yt + 0.2}]]um
            label $net c m3
            port make $n
        }
    }
    return $n
}

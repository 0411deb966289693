# cells are made fresh, so that a .mag left by an earlier run is never drawn over
proc fresh {cell} {
    cellname create $cell
    load $cell
}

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
    fresh $cell
    box 0 0 0 0
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $wf l $L nf $nf guard 1 topc 1 botc 0 viagl 100 viagr 100 viagt 0 viagb 0]]

    r m1 [expr {$x0 + 0.1}] [expr {$yt + $g0}] [expr {-$x0 - 0.1}] [expr {$yt + $g1}]
    set yg [expr {$wf / 2 + $yh + 0.5}]
    r m1 [expr {$go - 0.15}] [expr {$yt + $g0}] [expr {$go + 0.15}] $yg
    stack $go $yg m1

    set ys [expr {$yt - 0.17}]
    set yd [expr {$yb + 0.17}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $P}]
        if {$k % 2 == 0} {
            sq m1 $x $ys 0.32; sq via1 $x $ys 0.26; set lasts $x
        } else {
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
        stack $rx 0 m1
        lappend term($cell) B [list $rx 0]
    }
    set ext($cell) [list [expr {$xs - 0.3}] [expr {-$wf / 2 - $yh}] [expr {$xd + 0.3}] [expr {$yg + 0.3}]]
    save $cell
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
    fresh $cell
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
    save $cell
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
    fresh $cell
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
    save $cell
}

# mim capacitor
proc mim {cell side} {
    global ext
    fresh $cell
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side]]
    set ext($cell) [list [expr {-$side / 2.0 - 0.93}] [expr {-$side / 2.0 - 0.2}] \
        [expr {$side / 2.0 + 0.93}] [expr {$side / 2.0 + 0.2}]]
    save $cell
}

# placement in the top cell; stubs are collected per net, met4 from the top row
# and met2 from the bottom row, so that the two rows never share a stub layer
array set stubs {}
proc place {cell inst x y nets layer} {
    global term stubs
    load tia
    box [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell child 0 0
    foreach {role pos} $term($cell) {
        set net [expr {[dict exists $nets $role] ? [dict get $nets $role] : $role}]
        lappend stubs($net) [list [expr {$x + [lindex $pos 0]}] [expr {$y + [lindex $pos 1]}] $layer]
    }
}
proc placecap {cell x y side top bottom below} {
    global stubs
    load tia
    box [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell child 0 0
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

# devices
foreach {cell model W L nf} {
    moffref pfet_01v8 1 1 1   mref pfet_01v8 4 1 1   mbld pfet_01v8 1.5 1 1
    mtail pfet_01v8 40 1 10   msrc pfet_01v8 52 1 13   mctail pfet_01v8 4 1 1
    mld nfet_01v8_lvt 22 1 11   mout nfet_01v8_lvt 40 0.5 8   mcmd nfet_01v8_lvt 4 1 2
    moffn nfet_01v8 1 0.15 1
} { mos $cell $model $W $L $nf }
mos mcm pfet_01v8_lvt 40 1 4 0.9 0 0
mos minu pfet_01v8_lvt 60 1 6 0.9 -1.2 0
mos minl pfet_01v8_lvt 60 1 6 1.9 1.2 0
dummy mdum pfet_01v8_lvt 10 1

# R_F: two bars a side, a b b a between dummies
resarr rf 1p41 1.41 35.7 {d {if_p:u -} {if_n:u -} {bb_p:u -} {bb_n:u -} d} {{1 4 bot m2} {2 3 bot m1}}
# cm sense, the same pattern; bars 3 and 4 both end on sense
resarr rs 0p35 0.35 54.5 {d {bb_p:u -} {bb_n:u -} {sense:u -} {- -} d} {{1 4 bot m2} {2 3 bot m1} {3 4 top m1}}
resarr rz 1p41 1.41 26.4 {d {x_p:u z_p:l} {x_n:u z_n:r} d} {}
resarr rcm 0p35 0.35 20 {{ctail:u ctail_r:r}} {}
mim cap17 17
mim cap16 16
mim cap14 14
mim cap8 8

fresh tia
# top row: pfets over the channel, bottom edges at y = 30
set ytop 30.0
proc ybot {cell} { global ext ytop; return [expr {$ytop - [lindex $ext($cell) 1]}] }
proc ytopof {cell} { global ext; return [expr {-1.0 - [lindex $ext($cell) 3]}] }
set x 0.0
proc next {cell} {
    global x ext
    set x0 [expr {$x - [lindex $ext($cell) 0]}]
    set x [expr {$x0 + [lindex $ext($cell) 2] + 1.5}]
    return $x0
}

place moffref moffref [next moffref] [ybot moffref] {S vdda D ib G en} m4
place mref mref [next mref] [ybot mref] {S vdda D ib G ib} m4
place mctail mctail [next mctail] [ybot mctail] {S vdda D ctail G ib} m4
place mctail mctailr [next mctail] [ybot mctail] {S vdda D ctail_r G ib} m4
place mcm mcms [next mcm] [ybot mcm] {S ctail D cm_d G sense B vdda} m4
place mcm mcmr [next mcm] [ybot mcm] {S ctail_r D cm_o G vcm B vdda} m4
place mbld mbldp [next mbld] [ybot mbld] {S vdda D x_p G ib} m4

# input pair: cross-quad, dummies at the row ends
set xa [next mdum]
set xq1 [next minl]
set xq2 [next minl]
set xb [next mdum]
set yl [ybot minl]
set yu [expr {$yl + [lindex $ext(minl) 3] + 1.5 - [lindex $ext(minu) 1]}]
place mdum dum1 $xa $yl {B vdda} m4
place mdum dum2 $xa $yu {B vdda} m4
place mdum dum3 $xb $yl {B vdda} m4
place mdum dum4 $xb $yu {B vdda} m4
place minu minp_a $xq1 $yu {S tail D x_p G if_p B vdda} m4
place minu minn_a $xq2 $yu {S tail D x_n G if_n B vdda} m4
place minl minn_b $xq1 $yl {S tail D x_n G if_n B vdda} m4
place minl minp_b $xq2 $yl {S tail D x_p G if_p B vdda} m4

place mbld mbldn [next mbld] [ybot mbld] {S vdda D x_n G ib} m4
place mtail mtail [next mtail] [ybot mtail] {S vdda D tail G ib} m4
place msrc msrcp [next msrc] [ybot msrc] {S vdda D drv_p G ib} m4
place msrc msrcn [next msrc] [ybot msrc] {S vdda D drv_n G ib} m4
set xright $x

# bottom row: resistors and nfets under the channel, top edges at y = -1
set x 0.0
place rcm rcm [next rcm] [ytopof rcm] {} m2
place mcmd mcmd [next mcmd] [ytopof mcmd] {S vssa D cm_d G cm_d} m2
place mcmd mcmo [next mcmd] [ytopof mcmd] {S vssa D cm_o G cm_o} m2
place moffn moffcm [next moffn] [ytopof moffn] {S vssa D cm_d G enb} m2
place mld mldp [next mld] [ytopof mld] {S vssa D x_p G cm_d} m2
place mld mldn [next mld] [ytopof mld] {S vssa D x_n G cm_d} m2
place rz rz [next rz] [ytopof rz] {} m2
place mout moutp [next mout] [ytopof mout] {S vssa D drv_p G x_p} m2
place mout moutn [next mout] [ytopof mout] {S vssa D drv_n G x_n} m2
foreach {inst d} {moffxp x_p moffxn x_n} {
    place moffn $inst [next moffn] [ytopof moffn] [list S vssa D $d G enb] m2
}
place rf rf [next rf] [ytopof rf] {} m2
place rs rs [next rs] [ytopof rs] {} m2
foreach {inst d} {moffbp bb_p moffbn bb_n} {
    place moffn $inst [next moffn] [ytopof moffn] [list S vssa D $d G enb] m2
}
set xright [expr {max($xright, $x)}]

# capacitors right of both rows, matched pairs side by side
set x [expr {$xright + 2.0}]
foreach {cell side top bottom} {cap16 16 if_p bb_n cap16 16 if_n bb_p cap16 16 if_p vssa cap16 16 if_n vssa} {
    set xc [next $cell]
    placecap $cell $xc [expr {$ytop + $side / 2.0 + 0.2}] $side $top $bottom 1
}
set xend $x
set x [expr {$xright + 2.0}]
foreach {cell side top bottom} {cap17 17 z_p drv_p cap17 17 z_n drv_n cap14 14 sense bb_p cap14 14 sense bb_n cap8 8 ctail ctail_r} {
    set xc [next $cell]
    placecap $cell $xc [expr {-1.0 - $side / 2.0 - 0.2}] $side $top $bottom 0
}
set xend [expr {max($xend, $x)}]

# channel: one met3 track per net, spanning only its stubs; quiet nets sit between
# the p and n sides of the sensitive ones
load tia
set nets {vdda if_p vssa if_n en x_p ib x_n enb z_p vcm z_n tail drv_p bb_p ctail drv_n bb_n ctail_r sense cm_o cm_d}
set i 0
set n 0
foreach net $nets {
    set yt [expr {2.5 + $i * 1.2}]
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
    # ports are labelled at the left end of their tracks
    if {$net in {if_p if_n bb_p bb_n drv_p drv_n vcm ib en enb vdda vssa}} {
        incr n
        box [q $x0]um [q [expr {$yt - 0.2}]]um [q [expr {$x0 + 0.4}]]um [q [expr {$yt + 0.2}]]um
        label $net c m3
        port make $n
    }
}

save tia
gds write tia.gds
quit -noprompt

# the comparator's devices in two rows about one met3 routing channel: the preamp on the left,
# the StrongARM and its SR latch mirrored about one axis on the right
set topcell comparator
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# mos with source and drain pads at the middle of the diffusion, source strapped left and drain
# right; a 0.5 um finger has no room for the pads of mos one above the other
proc narrow {cell model W L} {
    global term ext
    set P [expr {$L + 0.29}]
    if {[string match n* $model]} {
        set c 0.155; set g0 0.16; set g1 0.39; set yh 0.84
    } else {
        set c 0.18; set g0 0.205; set g1 0.435; set yh 0.92
    }
    set yt [expr {$W / 2.0 - $c}]
    set yc [expr {-$c}]
    set rx [expr {$P / 2 + 0.57}]
    fresh [sub $cell]
    box 0 0 0 0
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $W l $L nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100 viagt 0 viagb 0]]

    r m1 [expr {-$P / 2 + 0.1}] [expr {$yt + $g0}] [expr {$P / 2 - 0.1}] [expr {$yt + $g1}]
    set yg [expr {$W / 2.0 + $yh + 0.5}]
    r m1 -0.15 [expr {$yt + $g0}] 0.15 $yg
    stack 0 $yg m1

    set xs [expr {-$rx - 0.9}]
    set xd [expr {$rx + 0.9}]
    foreach x [list [expr {-$P / 2}] [expr {$P / 2}]] {
        r m1 [expr {$x - 0.13}] [expr {$yc - 0.16}] [expr {$x + 0.13}] [expr {$yc + 0.16}]
        sq via1 $x $yc 0.26
    }
    r m2 [expr {$xs - 0.28}] [expr {$yc - 0.17}] [expr {-$P / 2 + 0.13}] [expr {$yc + 0.17}]
    r m2 [expr {$P / 2 - 0.13}] [expr {$yc - 0.17}] [expr {$xd + 0.28}] [expr {$yc + 0.17}]
    stack $xs $yc m2
    stack $xd $yc m2
    sq m1 [expr {-$rx}] $yc 0.32; sq via1 [expr {-$rx}] $yc 0.26
    set term($cell) [list S [list $xs $yc] D [list $xd $yc] G [list 0 $yg]]
    set ext($cell) [list [expr {$xs - 0.3}] [expr {-$W / 2.0 - $yh}] [expr {$xd + 0.3}] [expr {$yg + 0.3}]]
    save [sub $cell]
}

# placement as place in draw.tcl, optionally mirrored about the cell's own vertical axis
proc put {cell inst x y nets layer {mirror 0}} {
    global term stubs
    load $::topcell
    box [q $x]um [q $y]um [q $x]um [q $y]um
    if {$mirror} { getcell [sub $cell] h child 0 0 } else { getcell [sub $cell] child 0 0 }
    set sign [expr {$mirror ? -1 : 1}]
    foreach {role pos} $term($cell) {
        set net [expr {[dict exists $nets $role] ? [dict get $nets $role] : $role}]
        lappend stubs($net) [list [expr {$x + $sign * [lindex $pos 0]}] [expr {$y + [lindex $pos 1]}] $layer]
    }
}
proc left {cell mirror} {
    global ext
    return [expr {$mirror ? -[lindex $ext($cell) 2] : [lindex $ext($cell) 0]}]
}
proc right {cell mirror} {
    global ext
    return [expr {$mirror ? -[lindex $ext($cell) 0] : [lindex $ext($cell) 2]}]
}

# routing channel as tracks in draw.tcl, but a row may hold several nets whose spans do not
# overlap, a supply may take several rows as a shield, a net's track may be stretched to
# reach(net), every net is labelled at the left end of its first track, and ports are numbered
# in the schematic's order
array set reach {}
proc channel {rows y0 pitch ports} {
    global stubs reach
    load $::topcell
    set i 0
    set labelled {}
    foreach row $rows {
        set yt [expr {$y0 + $i * $pitch}]
        incr i
        set spans {}
        foreach net $row {
            set xs {}
            foreach s $stubs($net) {
                lassign $s sx sy layer
                lappend xs $sx
                r $layer [expr {$sx - 0.2}] [expr {min($sy, $yt)}] [expr {$sx + 0.2}] [expr {max($sy, $yt)}]
                sq m3 $sx $yt 0.5
                if {$layer eq "m4"} { sq via3 $sx $yt 0.32; sq m4 $sx $yt 0.5 } else { sq via2 $sx $yt 0.28; sq m2 $sx $yt 0.56 }
            }
            # close pads are filled between, so that no notch is left in the track
            set pads [lsort -real $xs]
            foreach a [lrange $pads 0 end-1] b [lrange $pads 1 end] {
                if {$b - $a < 1.0} { r m3 [expr {$a - 0.25}] [expr {$yt - 0.25}] [expr {$b + 0.25}] [expr {$yt + 0.25}] }
            }
            if {[info exists reach($net)]} { lappend xs {*}$reach($net) }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            foreach span $spans {
                if {$x0 < [lindex $span 1] + 0.5 && $x1 > [lindex $span 0] - 0.5} {
                    error "$net overlaps another net on its track"
                }
            }
            lappend spans [list $x0 $x1]
            r m3 $x0 [expr {$yt - 0.2}] $x1 [expr {$yt + 0.2}]
            if {$net in $labelled} continue
            lappend labelled $net
            box [q $x0]um [q [expr {$yt - 0.2}]]um [q [expr {$x0 + 0.4}]]um [q [expr {$yt + 0.2}]]um
            label $net c m3
            set n [lsearch -exact $ports $net]
            if {$n >= 0} { port make [expr {$n + 1}] }
        }
    }
}

# devices
foreach {cell model W L nf tie} {
    mp1 pfet_01v8 1 0.35 1 1   mref pfet_01v8_lvt 20 1 1 1   mdis pfet_01v8_lvt 4 0.35 1 0
    mtail pfet_01v8_lvt 80 1 4 0   mts pfet_01v8 4 0.35 1 0
    msa pfet_01v8_lvt 4 0.5 1 0   mp2 pfet_01v8 2 0.35 1 1   mp2b pfet_01v8 2 0.35 1 0
    mn1 nfet_01v8 1 0.15 1 1
} { mos $cell $model $W $L $nf 0.9 0 $tie }
narrow mn05 nfet_01v8 0.5 0.15

# preamp pairs, cross-quads of half devices; the upper cell's stubs pass the lower cell
mos m1u pfet_01v8_lvt 50 3 5 0.9 -1.2 0
mos m1l pfet_01v8_lvt 50 3 5 1.9 1.2 0
dummy d1 pfet_01v8_lvt 10 3
mos m2u pfet_01v8_lvt 30 2 3 0.9 -1.2 0
mos m2l pfet_01v8_lvt 30 2 3 1.9 1.2 0
dummy d2 pfet_01v8_lvt 10 2

# degeneration resistors side by side, loads as abba chains of equal bars between dummies
resarr rt1 1p41 1.41 6.09 {d {st1:u vdda:l} d} {}
resarr rt2 1p41 1.41 24.43 {d {st2:u vdda:r} d} {}
resarr rl1 1p41 1.41 42.43 \
    {d {xa:u -} {xb:u -} {- -} {- -} {- -} {- -} {vssa:u -} {vssa:u -} d} \
    {{1 4 bot m2} {4 5 top m1} {5 8 bot m2} {2 3 bot m1} {3 6 top m2} {6 7 bot m1}}
resarr rl2 1p41 1.41 42.37 \
    {d {ya:u -} {yb:u -} {- -} {- -} {- -} {- -} {- -} {- -} {- -} {- -} {- -} {- -} {- -} {- -} {vssa:u -} {vssa:u -} d} \
    {{1 4 bot m2} {4 5 top m1} {5 8 bot m2} {8 9 top m1} {9 12 bot m2} {12 13 top m1} {13 16 bot m2}
     {2 3 bot m1} {3 6 top m2} {6 7 bot m1} {7 10 top m2} {10 11 bot m1} {11 14 top m2} {14 15 bot m1}}

# channel rows from the bottom: nets of the preamp share rows with nets of the latch, ln and lp
# and then ya and yb sit between supply tracks, and pa and pb share a row between mirrored ones
set rows {vssa {pre_en ln} {pre_enb lp} vdda ya vssa yb vdda {st1 sat} {st2 pa pb} {td1 sq sqb}
    {td2 clkb} {tail2 clk} xa {pg q} xb {tail1 qb} inp {ib out} inn}

fresh comparator
set pitch 1.2
set y0 2.5
set ytop [expr {$y0 + ([llength $rows] - 1) * $pitch + 1.5}]
proc ybot {cell} { global ext ytop; return [expr {$ytop - [lindex $ext($cell) 1]}] }
proc ytopof {cell} { global ext; return [expr {-1.0 - [lindex $ext($cell) 3]}] }
set x 0.0
proc next {cell {mirror 0}} {
    global x
    set x0 [expr {$x - [left $cell $mirror]}]
    set x [expr {$x0 + [right $cell $mirror] + 1.5}]
    return $x0
}

# top row: tails and the two pairs
put mtail mt1 [next mtail] [ybot mtail] {S st1 D td1 G pg B vdda} m4
put mts mts1 [next mts] [ybot mts] {S td1 D tail1 G pre_enb B vdda} m4

proc quad {upper lower dum a b} {
    global ext
    lassign $a da ga
    lassign $b db gb
    set xa [next $dum]
    set xq1 [next $lower]
    set xq2 [next $lower]
    set xb [next $dum]
    set yl [ybot $lower]
    set yu [expr {$yl + [lindex $ext($lower) 3] + 1.5 - [lindex $ext($upper) 1]}]
    foreach xd [list $xa $xb] {
        foreach y [list $yl $yu] { put $dum $dum $xd $y {B vdda} m4 }
    }
    set s [lindex $a 2]
    put $upper ${upper}a $xq1 $yu [list S $s D $da G $ga B vdda] m4
    put $upper ${upper}b $xq2 $yu [list S $s D $db G $gb B vdda] m4
    put $lower ${lower}b $xq1 $yl [list S $s D $db G $gb B vdda] m4
    put $lower ${lower}a $xq2 $yl [list S $s D $da G $ga B vdda] m4
}
quad m1u m1l d1 {xa inp tail1} {xb inn}
put mtail mt2 [next mtail] [ybot mtail] {S st2 D td2 G pg B vdda} m4
put mts mts2 [next mts] [ybot mts] {S td2 D tail2 G pre_enb B vdda} m4
quad m2u m2l d2 {ya xa tail2} {yb xb}
set xtop $x

# bottom row: resistors, then the reference and the enable inverter
set x 0.0
put rt1 rt1 [next rt1] [ytopof rt1] {} m2
set x [expr {$x - 1.0}]
put rt2 rt2 [next rt2] [ytopof rt2] {} m2
put rl1 rl1 [next rl1] [ytopof rl1] {} m2
put rl2 rl2 [next rl2] [ytopof rl2] {} m2
put mref mref [next mref] [ytopof mref] {S vdda D pg G pg} m2
put mdis mdis [next mdis] [ytopof mdis] {S pg D ib G pre_enb B vdda} m2
put mp1 moff [next mp1] [ytopof mp1] {S vdda D pg G pre_en} m2
put mp1 mpi [next mp1] [ytopof mp1] {S vdda D pre_enb G pre_en} m2
put mn05 mni [next mn05] [ytopof mn05] {S vssa D pre_enb G pre_en} m2

# StrongARM and SR latch: the b side is drawn outwards from the axis, the a side is its mirror
proc width {cells} {
    set d 0.75
    foreach {cell a b} $cells { set d [expr {$d - [left $cell 0] + [right $cell 0] + 1.5}] }
    return $d
}
set topcells {
    mp2 {S vdda D sat G clkb} {S vdda D sat G clkb}
    msa {S sat D pa G ya B vdda} {S sat D pb G yb B vdda}
    mp2b {S pa D ln G lp B vdda} {S pb D lp G ln B vdda}
    mp2 {S vdda D sq G ln} {S vdda D sqb G lp}
    mp2b {S sq D q G qb B vdda} {S sqb D qb G q B vdda}
}
set bottomcells {
    mn1 {S vssa D ln G lp} {S vssa D lp G ln}
    mn05 {S vssa D pa G clkb} {S vssa D pb G clkb}
    mn05 {S vssa D ln G clkb} {S vssa D lp G clkb}
    mn05 {S vssa D q G ln} {S vssa D qb G lp}
    mn05 {S vssa D q G qb} {S vssa D qb G q}
}
set axis [expr {max($xtop, $x) + max([width $topcells], [width $bottomcells])}]
proc side {cells axis row} {
    foreach mirror {0 1} {
        set d 0.75
        foreach {cell a b} $cells {
            set nets [expr {$mirror ? $a : $b}]
            if {$mirror} {
                set xc [expr {$axis - $d - [right $cell 1]}]
                set d [expr {$d - [left $cell 1] + [right $cell 1] + 1.5}]
            } else {
                set xc [expr {$axis + $d - [left $cell 0]}]
                set d [expr {$d - [left $cell 0] + [right $cell 0] + 1.5}]
            }
            set y [expr {$row eq "top" ? [ybot $cell] : [ytopof $cell]}]
            put $cell $cell $xc $y $nets [expr {$row eq "top" ? "m4" : "m2"}] $mirror
        }
    }
    return [expr {$axis + $d}]
}
set xr1 [side $topcells $axis top]
set xr2 [side $bottomcells $axis bottom]

# clock inverter and output buffer right of the latch
set x $xr1
put mp2 mclp [next mp2] [ybot mp2] {S vdda D clkb G clk} m4
put mp2 mbp [next mp2] [ybot mp2] {S vdda D out G qb} m4
set x $xr2
put mn1 mcln [next mn1] [ytopof mn1] {S vssa D clkb G clk} m2
put mn1 mbn [next mn1] [ytopof mn1] {S vssa D out G qb} m2

# tracks that cross the latch run over the whole of it, mirrored, so that the stubs of ln and
# lp cross the same tracks; a 0.13 fF difference of clkb coupling moved the trip point by 0.15 mV
set half [expr {max([width $topcells], [width $bottomcells])}]
set low {}
foreach s [concat $stubs(ya) $stubs(yb)] { lappend low [lindex $s 0] }
set low [tcl::mathfunc::min {*}$low]
foreach net {ya yb} { set reach($net) [list $low [expr {$axis + $half}]] }
foreach net {clkb q qb} { set reach($net) [list [expr {$axis - $half}] [expr {$axis + $half}]] }

channel $rows $y0 $pitch {inp inn clk pre_en out ib vdda vssa}

save comparator
gds write comparator.gds
quit -noprompt

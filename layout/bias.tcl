# the bias cell's devices in two rows about one met3 routing channel
set topcell bias
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# mirror row: one diffusion of W=4 L=1 fingers, two fingers to each drain so that every
# source between drains is shared; drains names the net of each drain from the left, and a
# dummy finger on the ring closes each end
proc mirror {cell drains} {
    global term ext
    set W 4.0
    set L 1.0
    set P [expr {$L + 0.29}]
    set nf [expr {2 * [llength $drains] + 2}]
    set yt [expr {$W / 2 - 0.155}]
    set yb [expr {-$W / 2 - 0.155}]
    set x0 [expr {-$nf * $P / 2}]
    set rx [expr {-$x0 + 0.57}]
    fresh [sub $cell]
    box 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $W l $L nf $nf guard 1 topc 1 botc 0 viagl 100 viagr 100 viagt 0 viagb 0]]

    # gates strapped, dummy gates on the ring
    set g0 [expr {$yt + 0.16}]
    set g1 [expr {$yt + 0.39}]
    r m1 [expr {$x0 + $P + 0.165}] $g0 [expr {-$x0 - $P - 0.165}] $g1
    r m1 [expr {-$rx}] $g0 [expr {$x0 + $P - 0.165}] $g1
    r m1 [expr {-$x0 - $P + 0.165}] $g0 $rx $g1
    set yg [expr {$W / 2 + 1.34}]
    r m1 -0.15 $g0 0.15 $yg
    stack 0 $yg m1

    # sources and both end stripes on a met2 strap tied to the ring, drains stacked to met4
    set ys [expr {$yt - 0.17}]
    set yd [expr {$yb + 0.17}]
    set t {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $P}]
        if {$k % 2 == 1 || $k == 0 || $k == $nf} {
            sq m1 $x $ys 0.32; sq via1 $x $ys 0.26
        } else {
            stack $x $yd m1
            lappend t [lindex $drains [expr {$k / 2 - 1}]] [list $x $yd]
        }
    }
    set xs [expr {-$rx - 0.9}]
    r m2 [expr {$xs - 0.28}] [expr {$ys - 0.17}] [expr {$rx + 0.16}] [expr {$ys + 0.17}]
    foreach x [list [expr {-$rx}] $rx] { sq m1 $x $ys 0.32; sq via1 $x $ys 0.26 }
    stack $xs $ys m2
    lappend t S [list $xs $ys] G [list 0 $yg]
    set term($cell) $t
    set ext($cell) [list [expr {$xs - 0.3}] [expr {-$W / 2 - 0.9}] [expr {$rx + 0.6}] [expr {$yg + 0.3}]]
    save [sub $cell]
}

# res_high_po 1.41 bars of one length in one ring, a dummy on the ring at each end. links
# are {a b side level}, bars counted from the left dummy: level 0 joins neighbours in met1
# at the heads, level n runs in met2 on the n-th row past the ring, reached by met1 risers.
# ends are {bar side net level exit slot}: exit u stacks over the bar, l and r run out past
# the ring side, slot n further out.
proc divider {cell l nx links ends} {
    global term ext
    set w 1.41
    set pitch [expr {$w + 0.48}]
    set yp [expr {$l / 2 + 1.0}]
    set rs [expr {($nx - 1) / 2.0 * $pitch + $w / 2 + 0.565}]
    fresh [sub $cell]
    box 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
        [list w $w l $l nx $nx guard 1 viagl 100 viagr 100 viagt 0 viagb 0]]
    set bx {}
    for {set k 0} {$k < $nx} {incr k} { lappend bx [expr {($k - ($nx - 1) / 2.0) * $pitch}] }
    set head [dict create top $yp bottom [expr {-$yp}]]

    foreach k [list 0 [expr {$nx - 1}]] {
        set x [lindex $bx $k]
        set xr [expr {$x < 0 ? -$rs : $rs}]
        foreach y [list $yp [expr {-$yp}]] {
            r m1 [expr {min($x, $xr)}] [expr {$y - 0.15}] [expr {max($x, $xr)}] [expr {$y + 0.15}]
        }
    }

    # series links
    foreach link $links {
        lassign $link a b side n
        set xa [lindex $bx $a]
        set xb [lindex $bx $b]
        set y [dict get $head $side]
        if {$n == 0} {
            r m1 [expr {min($xa, $xb)}] [expr {$y - 0.15}] [expr {max($xa, $xb)}] [expr {$y + 0.15}]
            continue
        }
        set yl [rowy $yp $side $n]
        riser $xa $y $yl
        riser $xb $y $yl
        r m2 [expr {min($xa, $xb) - 0.16}] [expr {$yl - 0.17}] [expr {max($xa, $xb) + 0.16}] [expr {$yl + 0.17}]
    }

    # ends of the chain
    set t {}
    foreach e $ends {
        lassign $e k side net n exit slot
        set x [lindex $bx $k]
        set yl [rowy $yp $side $n]
        riser $x [dict get $head $side] $yl
        if {$exit eq "u"} {
            stack $x $yl m2
            lappend t $net [list $x $yl]
            continue
        }
        set xo [expr {($exit eq "l" ? -1 : 1) * ($rs + 1.2 + 0.8 * $slot)}]
        r m2 [expr {min($x, $xo) - 0.16}] [expr {$yl - 0.17}] [expr {max($x, $xo) + 0.16}] [expr {$yl + 0.17}]
        stack $xo $yl m2
        lappend t $net [list $xo $yl]
    }
    stack [expr {-$rs}] [expr {$yp + 1.0}] m1
    lappend t vssa [list [expr {-$rs}] [expr {$yp + 1.0}]]
    set term($cell) $t
    set top 0
    foreach item [concat $links $ends] { set top [expr {max($top, [lindex $item 3])}] }
    set ye [expr {abs([rowy $yp top $top]) + 0.6}]
    set ext($cell) [list [expr {-$rs - 2.6}] [expr {-$ye}] [expr {$rs + 2.6}] $ye]
    save [sub $cell]
}

# met2 row n beyond the heads of a divider, and a met1 riser from a head up to it
proc rowy {yp side n} {
    return [expr {($side eq "top" ? 1 : -1) * ($yp + 1.9 + 0.7 * $n)}]
}
proc riser {x y yl} {
    r m1 [expr {$x - 0.15}] [expr {min($y, $yl)}] [expr {$x + 0.15}] [expr {max($y, $yl)}]
    sq m1 $x $yl 0.32; sq via1 $x $yl 0.26
}

# the input switch is two W=5 cells, because the kit puts the gate contacts of L=0.15
# fingers on alternate sides
mos msw nfet_01v8_lvt 5 0.15 1 0.9 0 0
mos mpd nfet_01v8 1 0.15 1
mos mpt pfet_01v8 16 0.5 1
mos mlp pfet_01v8 0.42 1 1
mos mln nfet_01v8 1 0.5 1

# each output's three drain pairs (two for MN5) sit about the centre of the row, as do the
# diode's, so every centroid falls on the diode's
mirror mirror {ib_mix ib_tia nref ib_dac vcm ib_cmp ib_cmp ib_tia nref ib_mix ib_dac ib_dac vcm ib_cmp nref ib_mix ib_tia}

# vcm divider: nine equal bars, RVCM the fourth and sixth so that both parts share a
# centroid; top runs down RTOP through bars 1 2 3 5 7 8 9, vcm joins bar 9 to bar 6, and
# RVCM ends on vssa at the foot of bar 4
divider rdiv 44 11 {
    {1 2 bottom 0} {2 3 top 0} {3 5 bottom 1} {5 7 top 1} {7 8 bottom 0} {8 9 top 0}
    {9 6 bottom 1} {6 4 top 2}
} {
    {1 top top 1 u 0} {9 bottom vcm 1 r 0} {4 bottom vssa 2 l 0}
}
mim cvcm 30

fresh bias
set nets {iref nref en lsa lsb enb top vcm ib_mix ib_tia ib_dac ib_cmp vdda vssa}
set ytop [expr {2.5 + [llength $nets] * 1.2 + 0.3}]
proc ybot {cell} { global ext ytop; return [expr {$ytop - [lindex $ext($cell) 1]}] }
proc ytopof {cell} { global ext; return [expr {-1.0 - [lindex $ext($cell) 3]}] }
set x 0.0

# top row: input switch, pull-down, mirror row and level shifter loads
place msw msw_a [next msw] [ybot msw] {S nref D iref G en B vssa} m4
place msw msw_b [next msw] [ybot msw] {S nref D iref G en B vssa} m4
place mpd mpd [next mpd] [ybot mpd] {S vssa D nref G enb} m4
place mirror mirror [next mirror] [ybot mirror] {S vssa G nref} m4
place mlp mlp1 [next mlp] [ybot mlp] {S vdda D lsa G lsb} m4
place mlp mlp2 [next mlp] [ybot mlp] {S vdda D lsb G lsa} m4

# bottom row: level shifter pull-downs, divider with its switch and capacitor
set x 0.0
place mln mln1 [next mln] [ytopof mln] {S vssa D lsa G en} m2
place mln mln2 [next mln] [ytopof mln] {S vssa D lsb G enb} m2
place mpt mpt [next mpt] [ytopof mpt] {S vdda D top G lsa} m2
place rdiv rdiv [next rdiv] [ytopof rdiv] {} m2
set xc [expr {$x + 16.0}]
placecap cvcm $xc [expr {-1.0 - 15.0 - 0.2}] 30 vcm vssa 0

# ports are numbered in the order of their tracks, which is the schematic's
tracks $nets 2.5 1.2 {iref en enb vcm ib_mix ib_tia ib_dac ib_cmp vdda vssa}

# inner nets named as in the schematic
foreach net {nref top lsa lsb} {
    set yt [expr {2.5 + [lsearch $nets $net] * 1.2}]
    set xl [expr {[tcl::mathfunc::min {*}[lmap s $stubs($net) {lindex $s 0}]] - 0.25}]
    box [q $xl]um [q [expr {$yt - 0.2}]]um [q [expr {$xl + 0.4}]]um [q [expr {$yt + 0.2}]]um
    label $net c m3
}

save bias
gds write bias.gds
quit -noprompt

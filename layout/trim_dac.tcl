# the DAC's unit pfets in one common-centroid array above a met3 routing channel
set topcell trim_dac
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# the array is large, so the background checker stays off while drawing
drc off

# unit finger pitch, row pitch and strip centres of the array
set P 15.29
set pitch 1.9
set xstrip 46.16
set tpitch 0.8

# n-tap rows above array rows 12 and 25 keep every source and drain within 15 um of a tap
set taprows {12 25}
set tapgap 0.8
proc rowy {j} {
    global pitch taprows tapgap
    set y [expr {$j * $pitch}]
    foreach t $taprows { if {$j > $t} { set y [expr {$y + $tapgap}] } }
    return $y
}

# generator strips: fingers in one diffusion, contact stripes shared between neighbours
proc strip {cell model W L nf} {
    fresh [sub $cell]
    box 0 0 0 0
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $W l $L nf $nf guard 0 topc 1 botc 0]]
    save [sub $cell]
}

# tap ring centred on the origin, contacts gw by gh apart
proc ring {cell kind gw gh} {
    fresh [sub $cell]
    box 0 0 0 0
    tech unlock *
    set snapping [snap]
    snap internal
    if {$kind eq "n"} {
        set taps {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set taps {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    sky130::guard_ring $gw $gh [dict merge $sky130::ruleset $taps {viagl 100 viagr 100 viagt 0 viagb 0}]
    snap $snapping
    tech revert
    save [sub $cell]
}

proc via1 {x y} { sq m1 $x $y 0.32; sq via1 $x $y 0.26 }
proc exitpad {x y} { sq m3 $x $y 0.5; sq via3 $x $y 0.32; sq m4 $x $y 0.5 }

strip unit pfet_01v8 1 15 6
strip sinkrow nfet_01v8 2 8 10

# devices of the rows about the channel
mos invp pfet_01v8 1 0.35 1
mos invn nfet_01v8 0.5 0.15 1
mos switch nfet_01v8 0.5 0.5 1 0.9 0 0
mos diode nfet_01v8 2 8 1

# unit array. Rows 0 and 38 are dummies, row 19 is the centre. Each row has a left and a right
# strip of six fingers: an outer dummy, two pairs sharing a drain stripe, and one single unit at
# the centre end. Pair slots are A B (left) and C D (right), singles L and R.
# pair slots of rows 1 to 18; rows 20 to 37 hold the same bits turned about the centre
set pairs {
    {ib ib ib ib} {src5 ib ib ib} {ib ib ib src4} {ib ib src5 ib}
    {ib src3 ib ib} {ib src5 ib ib} {ib src4 ib ib} {ib ib ib src5}
    {ib ib ib ib} {src5 ib ib ib} {ib ib src4 ib} {ib ib src5 ib}
    {ib ib src3 ib} {ib src5 ib ib} {src4 ib ib ib} {ib ib ib src5}
    {ib ib ib ib} {ib src2 ib ib}
}
# singles about the centre; every other single is a reference unit
array set singles {
    19,L src0 19,R srch 18,L src1 20,R src1
    18,R cmg 20,L cmg 17,L cmg 21,R cmg
}
# drain tracks over the finger beside each drain stripe, nearest first
array set trackset {
    A {ib src5 src4} B {ib src5 src4 src3 src2} L {ib src0 src1 cmg}
    R {ib src1 cmg srch} C {ib src5 src4 src3 src2} D {ib src5 src4}
}

proc unitarray {} {
    global P pitch xstrip tpitch pairs singles trackset taprows tapgap term ext
    set rows 39
    set centre 19
    set xl [expr {-$xstrip}]
    for {set i 0} {$i <= 6} {incr i} {
        set sx($i) [expr {$xl + ($i - 3) * $P}]
        set sx([expr {$i + 7}]) [expr {$xstrip + ($i - 3) * $P}]
    }
    for {set i 0} {$i < 6} {incr i} {
        set fx($i) [expr {$xl + ($i - 2.5) * $P}]
        set fx([expr {$i + 6}]) [expr {$xstrip + ($i - 2.5) * $P}]
    }
    set xring [expr {$xstrip + 3 * $P + 0.145 + 1.0}]
    set ybot [expr {-0.63 - 1.0}]
    set ytop [expr {[rowy [expr {$rows - 1}]] + 0.985 + 1.0}]
    set yexit [expr {$ybot - 1.2}]

    # track positions: the stripe each group serves and the direction away from it
    foreach {group stripe dir} {A 2 1 B 4 -1 L 6 -1 R 7 1 C 9 1 D 11 -1} {
        set k 0
        foreach net $trackset($group) {
            set tx($group,$net) [expr {$sx($stripe) + $dir * (1.0 + $k * $tpitch)}]
            set vias($group,$net) {}
            incr k
        }
    }
    set servedby {2 A 4 B 6 L 7 R 9 C 11 D}

    fresh [sub array]
    for {set j 0} {$j < $rows} {incr j} {
        set y [rowy $j]
        foreach x [list $xl $xstrip] {
            box [q $x]um [q [expr {$y + 0.18}]]um [q $x]um [q [expr {$y + 0.18}]]um
            getcell [sub unit] child 0 0
        }

        # stripe nets and dummy fingers of the row
        set jogs $servedby
        if {$j == 0 || $j == $rows - 1} {
            set nets [lrepeat 14 vdda]
            set dummies {0 1 2 3 4 5 6 7 8 9 10 11}
        } else {
            if {$j < $centre} {
                lassign [lindex $pairs [expr {$j - 1}]] a b c d
            } elseif {$j > $centre} {
                lassign [lindex $pairs [expr {2 * $centre - $j - 1}]] d c b a
            } else {
                lassign {ib ib ib ib} a b c d
            }
            foreach side {L R} {
                set one($side) [expr {[info exists singles($j,$side)] ? $singles($j,$side) : "ib"}]
            }
            set nets [list vdda vdda $a vdda $b vdda $one(L) $one(R) vdda $c vdda $d vdda vdda]
            set dummies {0 11}
            if {$j == $centre} {
                # h1 between srch and hmid, h0 between hmid and vdda, then one reference pair
                set nets [list vdda vdda $a vdda $b vdda $one(L) srch hmid vdda ib vdda vdda vdda]
                set dummies {0 10 11}
                set jogs {2 A 4 B 6 L 7 R 10 C}
            }
        }

        # sources on the row's vdda line, drains to their tracks
        r m2 [expr {-$xring - 0.2}] [expr {$y + 0.1}] [expr {$xring + 0.2}] [expr {$y + 0.44}]
        for {set i 0} {$i < 14} {incr i} {
            set net [lindex $nets $i]
            if {$net eq "vdda"} {
                via1 $sx($i) [expr {$y + 0.27}]
            } elseif {[dict exists $jogs $i]} {
                set group [dict get $jogs $i]
                set xt $tx($group,$net)
                set yd [expr {$y - 0.27}]
                via1 $sx($i) $yd
                r m2 [expr {min($sx($i), $xt) - 0.2}] [expr {$yd - 0.17}] [expr {max($sx($i), $xt) + 0.2}] [expr {$yd + 0.17}]
                sq via2 $xt $yd 0.28
                lappend vias($group,$net) $yd
            }
        }

        # gate bars: the active run on ib, dummy runs tied to the outer stripes
        set runs {}
        set kind ""
        for {set c 0} {$c < 12} {incr c} {
            set k [expr {$c in $dummies ? "d" : "a"}]
            if {$k ne $kind} { lappend runs [list $k $c $c]; set kind $k } else { lset runs end 2 $c }
        }
        foreach run $runs {
            lassign $run k c0 c1
            set x0 [expr {$fx($c0) - 7.48}]
            set x1 [expr {$fx($c1) + 7.48}]
            if {$k eq "d"} {
                foreach {c outer} {0 0 11 13} {
                    if {$c0 <= $c && $c <= $c1} {
                        set x0 [expr {min($x0, $sx($outer) - 0.115)}]
                        set x1 [expr {max($x1, $sx($outer) + 0.115)}]
                        r m1 [expr {$sx($outer) - 0.115}] $y [expr {$sx($outer) + 0.115}] [expr {$y + 0.935}]
                    }
                }
            }
            r m1 $x0 [expr {$y + 0.705}] $x1 [expr {$y + 0.935}]
        }
        if {$j > 0 && $j < $rows - 1} {
            set xg $tx(L,ib)
            set yg [expr {$y + 0.82}]
            via1 $xg $yg
            r m2 [expr {$xg - 0.25}] [expr {$yg - 0.17}] [expr {$xg + 0.25}] [expr {$yg + 0.17}]
            sq via2 $xg $yg 0.28
            lappend vias(L,ib) $yg
        }
    }

    # tracks down to their exits below the ring
    set t {}
    foreach name [lsort [array names tx]] {
        if {[llength $vias($name)] == 0} continue
        set net [lindex [split $name ,] 1]
        set x $tx($name)
        set y1 [expr {[tcl::mathfunc::max {*}$vias($name)] + 0.25}]
        r m3 [expr {$x - 0.2}] [expr {$yexit - 0.25}] [expr {$x + 0.2}] $y1
        exitpad $x $yexit
        lappend t $net [list $x $yexit]
    }

    # n-well, tap ring and the vdda straps over its sides
    set yc [expr {($ytop + $ybot) / 2}]
    box 0um [q $yc]um 0um [q $yc]um
    getcell [sub arrayring] child 0 0
    r nwell [expr {-$xring - 0.6}] [expr {$ybot - 0.6}] [expr {$xring + 0.6}] [expr {$ytop + 0.6}]
    foreach x [list [expr {-$xring}] $xring] {
        r m1 [expr {$x - 0.115}] [expr {$ybot - 0.115}] [expr {$x + 0.115}] [expr {$ytop + 0.115}]
        r m2 [expr {$x - 0.2}] [expr {$ybot - 0.2}] [expr {$x + 0.2}] [expr {$ytop + 0.2}]
        for {set j 0} {$j < $rows} {incr j} { via1 $x [expr {[rowy $j] + 0.27}] }
    }
    r m1 [expr {-$xring}] [expr {$ybot - 0.115}] $xring [expr {$ybot + 0.115}]
    foreach tap $taprows {
        set yt [expr {[rowy $tap] + ($pitch + $tapgap) / 2}]
        r nsd [expr {-$xring}] [expr {$yt - 0.205}] $xring [expr {$yt + 0.205}]
        r li [expr {-$xring + 0.52}] [expr {$yt - 0.085}] [expr {$xring - 0.52}] [expr {$yt + 0.085}]
        r nsc [expr {-$xring + 0.6}] [expr {$yt - 0.085}] [expr {$xring - 0.6}] [expr {$yt + 0.085}]
        r mcon [expr {-$xring + 0.6}] [expr {$yt - 0.085}] [expr {$xring - 0.6}] [expr {$yt + 0.085}]
        r m1 [expr {-$xring}] [expr {$yt - 0.145}] $xring [expr {$yt + 0.145}]
    }
    stack -85.0 $ybot m1
    lappend t vdda [list -85.0 $ybot]

    set term(array) $t
    set ext(array) [list [expr {-$xring - 1.0}] [expr {$yexit - 0.5}] [expr {$xring + 1.0}] [expr {$ytop + 1.0}]]
    save [sub array]
}

# common-mode sinks: two rows of four pairs between dummies, p p n n n n p p over n n p p p p n n,
# so that both devices have their centroid at the block's centre
proc sinkblock {} {
    global term ext
    set Q 8.29
    set rp 3.0
    for {set i 0} {$i <= 10} {incr i} { set sx($i) [expr {($i - 5) * $Q}] }
    for {set i 0} {$i < 10} {incr i} { set fx($i) [expr {($i - 4.5) * $Q}] }
    set xring [expr {5 * $Q + 0.145 + 1.0}]
    set ybot [expr {-1.13 - 1.0}]
    set ytop [expr {$rp + 1.44 + 1.0}]
    set yexit [expr {$ytop + 1.2}]
    array set tx {iout_n -1.5 iout_p 1.5 cmg -5.0}

    fresh [sub sinks]
    # inner drains (stripes 4 and 6) on one line, outer drains (2 and 8) on another
    foreach k {0 1} inner {iout_n iout_p} outer {iout_p iout_n} {
        set y [expr {$k * $rp}]
        box 0um [q [expr {$y + 0.155}]]um 0um [q [expr {$y + 0.155}]]um
        getcell [sub sinkrow] child 0 0
        r m2 [expr {-$xring - 0.2}] [expr {$y + 0.43}] [expr {$xring + 0.2}] [expr {$y + 0.77}]
        foreach i {0 1 3 5 7 9 10} { via1 $sx($i) [expr {$y + 0.6}] }
        foreach net [list $inner $outer] ends {{4 6} {2 8}} level {-0.1 -0.7} {
            set yd [expr {$y + $level}]
            lassign $ends a b
            via1 $sx($a) $yd
            via1 $sx($b) $yd
            r m2 [expr {$sx($a) - 0.2}] [expr {$yd - 0.17}] [expr {$sx($b) + 0.2}] [expr {$yd + 0.17}]
            sq via2 $tx($net) $yd 0.28
        }
        r m1 [expr {$fx(1) - 3.98}] [expr {$y + 1.16}] [expr {$fx(8) + 3.98}] [expr {$y + 1.39}]
        foreach c {0 9} s {0 10} {
            r m1 [expr {min($fx($c) - 3.98, $sx($s) - 0.115)}] [expr {$y + 1.16}] \
                [expr {max($fx($c) + 3.98, $sx($s) + 0.115)}] [expr {$y + 1.39}]
            r m1 [expr {$sx($s) - 0.115}] $y [expr {$sx($s) + 0.115}] [expr {$y + 1.39}]
        }
        set yg [expr {$y + 1.275}]
        via1 $tx(cmg) $yg
        r m2 [expr {$tx(cmg) - 0.25}] [expr {$yg - 0.17}] [expr {$tx(cmg) + 0.25}] [expr {$yg + 0.17}]
        sq via2 $tx(cmg) $yg 0.28
    }

    set t {}
    foreach {role net} {P iout_p N iout_n G cmg} {
        set x $tx($net)
        r m3 [expr {$x - 0.2}] [expr {-0.7 - 0.25}] [expr {$x + 0.2}] [expr {$yexit + 0.25}]
        sq via2 $x $yexit 0.28
        sq m2 $x $yexit 0.56
        lappend t $role [list $x $yexit]
    }

    set yc [expr {($ytop + $ybot) / 2}]
    box 0um [q $yc]um 0um [q $yc]um
    getcell [sub sinkring] child 0 0
    foreach x [list [expr {-$xring}] $xring] {
        r m1 [expr {$x - 0.115}] [expr {$ybot - 0.115}] [expr {$x + 0.115}] [expr {$ytop + 0.115}]
        r m2 [expr {$x - 0.2}] [expr {$ybot - 0.2}] [expr {$x + 0.2}] [expr {$ytop + 0.2}]
        foreach k {0 1} { via1 $x [expr {$k * $rp + 0.6}] }
    }
    r m1 [expr {-$xring}] [expr {$ytop - 0.115}] $xring [expr {$ytop + 0.115}]
    stack -20.0 $ytop m1
    lappend t S [list -20.0 $ytop]

    set term(sinks) $t
    set ext(sinks) [list [expr {-$xring - 1.0}] [expr {$ybot - 1.0}] [expr {$xring + 1.0}] [expr {$yexit + 0.5}]]
    save [sub sinks]
}

ring arrayring n [expr {2 * ($xstrip + 3 * $P + 0.145 + 1.0)}] [expr {[rowy 38] + 0.985 + 0.63 + 2.0}]
ring sinkring p [expr {2 * (5 * 8.29 + 0.145 + 1.0)}] [expr {3.0 + 1.44 + 1.13 + 2.0}]
unitarray
sinkblock

fresh trim_dac

# channel: tracks from y = 1 upwards, top row above them, array above the top row. The two
# outputs have vssa between them and a supply or a static net on their other sides, which
# keeps their wiring capacitances within 2 fF of each other.
set channel {vdda iout_p vssa iout_n enb cmg en t0 tb0 t1 tb1 t2 tb2 t3 tb3 t4 tb4 t5 tb5
    half halfb src0 src1 src2 src3 src4 src5 srch ib}
set y0 1.0
set ytoprow [expr {$y0 + [llength $channel] * $tpitch + 0.5}]
proc ybot {cell} { global ext ytoprow; return [expr {$ytoprow - [lindex $ext($cell) 1]}] }
proc ytopof {cell} { global ext; return [expr {-0.5 - [lindex $ext($cell) 3]}] }

set yarray [expr {$ytoprow + 3.3 - [lindex $ext(array) 1]}]
place array array 0 $yarray {} m4

# bottom row: sinks, their diode, then the steering pairs
set x -96.0
place sinks sinks [next sinks] [ytopof sinks] {P iout_p N iout_n G cmg S vssa} m2
place diode cd [next diode] [ytopof diode] {S vssa D cmg G cmg} m2
foreach k {5 4 3 2 1 0} {
    place switch sp$k [next switch] [ytopof switch] [list S iout_p D src$k G t$k B vssa] m2
    place switch sn$k [next switch] [ytopof switch] [list S iout_n D src$k G tb$k B vssa] m2
}
place switch hp [next switch] [ytopof switch] {S iout_p D srch G halfb B vssa} m2
place switch hn [next switch] [ytopof switch] {S iout_n D srch G half B vssa} m2

# top row: inverters clear of the array's track exits, and with no stub closer to one of its
# own net below than a via pad and a space
set blocked {}
foreach {role pos} $term(array) {
    set bx [lindex $pos 0]
    lappend blocked [list [expr {$bx - 1.2}] [expr {$bx + 1.2}]]
}
proc fits {cell nets x0} {
    global term stubs
    foreach {role pos} $term($cell) {
        set net [expr {[dict exists $nets $role] ? [dict get $nets $role] : $role}]
        if {![info exists stubs($net)]} continue
        set sx [expr {$x0 + [lindex $pos 0]}]
        foreach s $stubs($net) {
            set d [expr {abs($sx - [lindex $s 0])}]
            if {$d > 0.001 && $d < 0.85} { return 0 }
        }
    }
    return 1
}
set x -96.0
proc nextfree {cell nets} {
    global x ext blocked
    while 1 {
        set x0 [expr {$x - [lindex $ext($cell) 0]}]
        set a [expr {$x0 + [lindex $ext($cell) 0]}]
        set b [expr {$x0 + [lindex $ext($cell) 2]}]
        set clash 0
        foreach span $blocked {
            if {$a < [lindex $span 1] && $b > [lindex $span 0]} { set clash [lindex $span 1] }
        }
        if {$clash != 0} {
            set x [expr {$clash + 0.05}]
        } elseif {![fits $cell $nets $x0]} {
            set x [expr {$x + 0.1}]
        } else {
            break
        }
    }
    set x [expr {$b + 1.5}]
    return $x0
}
proc top {cell inst nets} { place $cell $inst [nextfree $cell $nets] [ybot $cell] $nets m4 }
foreach k {5 4 3 2 1 0} {
    top invp ip$k [list S vdda D tb$k G t$k]
    top invn in$k [list S vssa D tb$k G t$k]
}
top invp hip {S vdda D halfb G half}
top invn hin {S vssa D halfb G half}
top invp off {S vdda D ib G en}
top invn coff {S vssa D cmg G enb}

# two stubs of one net closer than a pad and a space would leave a notch in its track
foreach net $channel {
    set xs [lsort -real [lmap s $stubs($net) {lindex $s 0}]]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a > 0.001 && $b - $a < 0.85} { error "stubs of $net at $a and $b" }
    }
}
tracks $channel $y0 $tpitch {}

# ports in the schematic's order, every other channel net labelled too
set ports {t0 t1 t2 t3 t4 t5 half iout_p iout_n ib en enb vdda vssa}
proc tag {net port} {
    global channel stubs y0 tpitch
    set yt [expr {$y0 + [lsearch $channel $net] * $tpitch}]
    set xs {}
    foreach s $stubs($net) { lappend xs [lindex $s 0] }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    box [q $x0]um [q [expr {$yt - 0.2}]]um [q [expr {$x0 + 0.4}]]um [q [expr {$yt + 0.2}]]um
    label $net c m3
    if {$port > 0} { port make $port }
}
set n 0
foreach net $ports { tag $net [incr n] }
foreach net $channel { if {$net ni $ports} { tag $net 0 } }

save trim_dac
gds write trim_dac.gds
quit -noprompt

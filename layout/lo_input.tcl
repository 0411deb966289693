# the LO input, mirror-symmetric about x = 0: lo_p and its parts on the left, lo_n on the right,
# the centre tap and the gate clamp on the axis
set topcell lo_input
source [file join [file dirname [file normalize [info script]]] draw.tcl]

proc device {cell type params} {
    fresh [sub $cell]
    box 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
    save [sub $cell]
}

proc put {cell x y {orient ""}} {
    load $::topcell
    box [q $x]um [q $y]um [q $x]um [q $y]um
    if {$orient eq ""} {
        getcell [sub $cell] child 0 0
    } else {
        getcell [sub $cell] $orient child 0 0
    }
}

# met1 up to met3
proc up3 {x y} {
    sq m1 $x $y 0.56; sq via1 $x $y 0.26
    sq m2 $x $y 0.56; sq via2 $x $y 0.28
    sq m3 $x $y 0.5
}

proc pin {name layer x y n} {
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name c $layer
    port make $n
}

# devices; the rings of the resistors and the clamp carry met1 on their sides
device coupling cap_mim_m3_1 {w 22 l 22}
device bypass cap_mim_m3_1 {w 30 l 30 nx 2 ny 2}
device termination res_generic_po {w 1 l 4 viagl 100 viagr 100}
mos clamp nfet_01v8 1 0.15 1

fresh lo_input

# coupling capacitors, bottom plates (lo_p, lo_n) outside, top plates (g_p, g_n) facing the axis
set xc 15.0
put coupling [expr {-$xc}] 0 h
put coupling $xc 0

# termination resistors from the bottom plates down to the centre tap
set xr 6.5
set yr -19.0
put termination [expr {-$xr}] $yr
put termination $xr $yr
foreach x [list [expr {-$xr}] $xr] {
    r m3 [expr {$x - 0.25}] [expr {$yr + 3.08}] [expr {$x + 0.25}] -10.9
    up3 $x [expr {$yr + 3.08}]
    sq m1 $x [expr {$yr - 3.08}] 0.56; sq via1 $x [expr {$yr - 3.08}] 0.26
}
set ymid [expr {$yr - 3.08}]
r m2 [expr {-$xr - 0.28}] [expr {$ymid - 0.25}] [expr {$xr + 0.28}] [expr {$ymid + 0.25}]

# gate clamp on the axis, between the resistors
place clamp clamp 0 $yr {} m2
lassign [dict get $term(clamp) D] dx dy
lassign [dict get $term(clamp) G] gx gy
r m2 [expr {$dx - 0.2}] [expr {$yr + $dy}] [expr {$dx + 0.2}] 12.5
r m2 [expr {$gx - 0.2}] [expr {$yr + $gy}] [expr {$gx + 0.2}] 12.5

# centre-tap bypass: two mirrored 2 x 2 arrays, top plates to lo_mid on a met4 bus above,
# bottom plates to vssa on a met4 bus below
set yb -58.5
set xa 33.5
put bypass [expr {-$xa}] $yb h
put bypass $xa $yb
set ytop [expr {$yb + 31.6}]
set ybot [expr {$yb - 31.6}]
foreach {x0 x1} {1.43 31.04 34.5 64.1} {
    foreach s {-1 1} {
        r m4 [expr {$s * $x0}] $ytop [expr {$s * $x1}] [expr {$ytop + 0.6}]
    }
}
r m4 -64.1 [expr {$ytop + 0.6}] 64.1 [expr {$ytop + 1.6}]
foreach {o0 o1} {-1.12 -0.6 31.94 32.46} {
    r m4 [expr {$xa + $o0}] [expr {$ybot - 0.6}] [expr {$xa + $o1}] $ybot
    r m4 [expr {-$xa - $o1}] [expr {$ybot - 0.6}] [expr {-$xa - $o0}] $ybot
}
r m4 -66.0 [expr {$ybot - 1.6}] 66.0 [expr {$ybot - 0.6}]

# lo_mid down the axis onto the bypass bus
set ylm [expr {$ytop + 1.1}]
r m2 -0.25 $ylm 0.25 $ymid
sq m2 0 $ylm 0.56; sq via2 0 $ylm 0.28; sq m3 0 $ylm 0.5; sq via3 0 $ylm 0.32

# vssa: the rings to the bypass arrays' bottom plates in met3, and the clamp's source
foreach sd {-1 1} {
    set xg [expr {$sd * ($xr + 1.065)}]
    set xo [expr {$sd * 10.0}]
    sq m1 $xg $yr 0.32; sq via1 $xg $yr 0.26
    r m2 [expr {min($xg, $xo) - 0.16}] [expr {$yr - 0.2}] [expr {max($xg, $xo) + 0.16}] [expr {$yr + 0.2}]
    sq m2 $xo $yr 0.56; sq via2 $xo $yr 0.28
    r m3 [expr {$xo - 0.25}] [expr {$yb + 30.0}] [expr {$xo + 0.25}] [expr {$yr + 0.25}]
}
lassign [dict get $term(clamp) S] sx sy
set xg [expr {-$xr + 1.065}]
set ys [expr {$yr + $sy}]
sq m1 $xg $ys 0.32; sq via1 $xg $ys 0.26
r m2 [expr {$xg - 0.16}] [expr {$ys - 0.2}] $sx [expr {$ys + 0.2}]

box [q 20]um [q [expr {$ytop + 1.0}]]um [q 20.2]um [q [expr {$ytop + 1.2}]]um
label lo_mid c m4

# ports
pin lo_p m4 [expr {-$xc - 11.67}] 0 1
pin lo_n m4 [expr {$xc + 11.67}] 0 2
pin g_p m4 [expr {-$xc + 5.0}] 0 3
pin g_n m4 [expr {$xc - 5.0}] 0 4
pin vg m2 $dx 12.3 5
pin enb m2 $gx 12.3 6
pin vssa m4 0 [expr {$ybot - 1.1}] 7

save lo_input
gds write lo_input.gds
quit -noprompt

# device cells from the kit generators
proc device {name type params} {
    cellname create $name
    load $name
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
}

device mixer_switch sky130_fd_pr__nfet_01v8 {w 2.5 l 0.15 nf 2}
device mixer_precharge sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 2 viagl 100}
device mixer_replica sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 2 viagr 100}
device mixer_reference sky130_fd_pr__pfet_01v8 {w 5 l 1 nf 2 viagt 100}
device mixer_feed sky130_fd_pr__pfet_01v8 {w 3 l 1 nf 2 viagt 100}
device mixer_gate_resistor sky130_fd_pr__res_high_po_0p35 {l 18 viagl 100}
device mixer_decoupling sky130_fd_pr__cap_mim_m3_1 {w 20 l 20}

# the generators draw broken devices under micron units, so the units change only now
load mixer -silent
units microns

# drawing helpers
proc place {cell name x y {orient ""}} {
    box values $x $y $x $y
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via {type x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {x y} {
    via via1 $x $y 0.32
    via via2 $x $y
}

# each port label is a port, numbered in the order drawn
proc pin {name layer x y} {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make
}

# floor plan, x = 0 is the axis of the quad
set rf_y 3.8
set pch_y 4.8
set if_y -3.8
set upper_y -4.8
set lower_y -5.6
set edge 9.9
set rail 11.8
set resistor_x 6.0
set resistor_y -18.3
set reference_y -10.2
set feed_y [expr {$reference_y + 1.0}]
set vdda_y [expr {$reference_y + 3.33}]
set replica_x 2.2
set replica_y -15.2
set vcm_y -18.6
set vg_y -30.8
set decoupling_y -43.5

# gate of a two-finger nfet, closed around the fingers on one side
proc gate_loop {x half sign direction} {
    set top [expr {$x - 0.24 * $sign}]
    set bottom [expr {$x + 0.24 * $sign}]
    set loop [expr {$x + 0.915 * $direction}]
    set far [expr {$loop + 0.115 * $direction}]
    rect metal1 $far [expr {$half + 0.16}] [expr {$top - 0.145 * $direction}] [expr {$half + 0.39}]
    rect metal1 $far [expr {-$half - 0.39}] [expr {$bottom - 0.145 * $direction}] [expr {-$half - 0.16}]
    vwire metal1 $loop [expr {-$half - 0.39}] [expr {$half + 0.39}] 0.23
    return $loop
}

# middle stripe up to the rf bus, outer stripes down to the if bus
proc terminals {x half} {
    global rf_y if_y
    via via1 $x [expr {$half - 0.3}] 0.32
    vwire metal2 $x [expr {$half - 0.3}] $rf_y 0.32
    foreach finger {-0.48 0.48} {
        set stripe [expr {$x + $finger}]
        via via1 $stripe [expr {0.3 - $half}] 0.32
        vwire metal2 $stripe [expr {0.3 - $half}] $if_y 0.32
    }
}

# one side of the quad, the other side is its mirror image
proc side {sign names} {
    global rf_y pch_y if_y upper_y lower_y edge rail resistor_x resistor_y vg_y decoupling_y
    dict with names {}
    set orient [expr {$sign > 0 ? "h" : ""}]
    set inner [expr {1.6 * $sign}]
    set outer [expr {5.085 * $sign}]
    set precharge [expr {8.4 * $sign}]
    set resistor [expr {$resistor_x * $sign}]
    set border [expr {$edge * $sign}]

    place mixer_switch $inner_switch $inner 0 $orient
    place mixer_switch $outer_switch $outer 0 $orient
    place mixer_precharge $precharge_switch $precharge 0 $orient
    place mixer_gate_resistor $gate_resistor $resistor $resistor_y $orient

    # rf and if buses
    terminals $inner 1.25
    terminals $outer 1.25
    terminals $precharge 2.5
    hwire metal2 $rf_y $border [expr {$inner - 0.16 * $sign}] 0.5
    hwire metal2 $if_y $border [expr {$inner - 0.64 * $sign}] 0.5
    pin $rf metal2 [expr {$border - 0.2 * $sign}] $rf_y
    pin $if metal2 [expr {$border - 0.2 * $sign}] $if_y

    # outer switch and gate resistor on the upper gate wire
    set stub [gate_loop $outer 1.25 $sign $sign]
    vwire metal1 $stub -1.64 [expr {$resistor_y + 10.0}] 0.23
    stack $stub $upper_y
    hwire metal3 $upper_y $border [expr {0.9 * $sign}] 0.4
    pin $outer_gate metal3 [expr {$border - 0.2 * $sign}] $upper_y

    # inner switch on the lower gate wire
    set stub [gate_loop $inner 1.25 $sign $sign]
    vwire metal1 $stub -1.64 $lower_y 0.23
    stack $stub $lower_y
    hwire metal3 $lower_y $stub [expr {0.9 * $sign}] 0.4

    # precharge gate up to pch
    set stub [gate_loop $precharge 2.5 $sign [expr {-$sign}]]
    vwire metal1 $stub 2.89 $pch_y 0.23
    stack $stub $pch_y

    # resistor foot to vg
    vwire metal1 $resistor [expr {$resistor_y - 10.0}] $vg_y 0.25
    via via1 $resistor $vg_y 0.32

    # rings joined in local interconnect, tied to the vssa rail
    foreach {from to} {2.65 4.035 6.135 7.35} {
        hwire locali 0 [expr {$from * $sign}] [expr {$to * $sign}] 0.34
    }
    hwire metal1 0 [expr {$rail * $sign}] [expr {$precharge + 0.935 * $sign}] 0.4
    hwire metal1 $resistor_y [expr {$rail * $sign}] [expr {$resistor + 0.74 * $sign}] 0.4
    vwire metal1 [expr {$rail * $sign}] 0.2 [expr {$decoupling_y - 0.2}] 0.4
}

side -1 {inner_switch MSW2 outer_switch MSW1 precharge_switch MPC1 gate_resistor RG1 rf rf_p if if_p outer_gate g_p}
side 1 {inner_switch MSW3 outer_switch MSW4 precharge_switch MPC2 gate_resistor RG2 rf rf_n if if_n outer_gate g_n}

# ring bridge on the axis and the pch wire
hwire locali 0 -0.55 0.55 0.34
hwire metal3 $pch_y -7.485 7.485 0.4
pin pch metal3 0 $pch_y

# crossover, g_p steps down in metal3 and g_n climbs in metal2
hwire metal3 $upper_y -0.9 0.2 0.4
vwire metal3 0 $upper_y $lower_y 0.4
hwire metal3 $lower_y -0.2 0.9 0.4
via via2 -0.9 $lower_y
vwire metal2 -0.9 $lower_y -5.2 0.4
hwire metal2 -5.2 -0.9 0.9 0.4
vwire metal2 0.9 -5.2 $upper_y 0.4
via via2 0.9 $upper_y

# reference diode and replica feed, nwells merged
place mixer_reference MPB -$replica_x $reference_y
place mixer_feed MPR $replica_x $feed_y
rect nwell -0.2 [expr {$feed_y - 2.595}] 0.2 [expr {$feed_y + 2.595}]
set gate_y [expr {$reference_y + 2.82}]
hwire metal1 $gate_y [expr {-$replica_x - 1.125}] [expr {$replica_x + 1.125}] 0.23
vwire metal1 -$replica_x [expr {$reference_y + 2.44}] $gate_y 0.23
pin ib metal1 0 $gate_y

# sources and n-tap rings to vdda
foreach {x top} [list -3.49 $reference_y -0.91 $reference_y 0.91 $feed_y 3.49 $feed_y] {
    set height [expr {$top == $reference_y ? 2.5 : 1.5}]
    via via1 $x [expr {$top + $height - 0.3}] 0.32
    vwire metal2 $x [expr {$top + $height - 0.3}] $vdda_y 0.32
}
foreach x [list -$replica_x $replica_x] {
    via via1 $x $vdda_y 0.32
}
hwire metal2 $vdda_y -3.65 3.65 0.5
pin vdda metal2 0 $vdda_y

# diode-connected replica fed from MPR
place mixer_replica MREP $replica_x $replica_y
foreach direction {1 -1} {
    set pad [expr {$replica_x + 0.24 * $direction}]
    rect metal1 [expr {$replica_x - 0.115}] [expr {$replica_y + 1.94 * $direction}] [expr {$replica_x + 0.115}] [expr {$replica_y + 2.39 * $direction}]
    rect metal1 [expr {$replica_x - 0.115 * $direction}] [expr {$replica_y + 2.16 * $direction}] [expr {$pad + 0.145 * $direction}] [expr {$replica_y + 2.39 * $direction}]
}
stack $replica_x [expr {$feed_y - 1.2}]
stack $replica_x [expr {$replica_y + 1.7}]
vwire metal3 $replica_x [expr {$feed_y - 1.2}] $vg_y 0.4
via via2 $replica_x $vg_y
foreach finger {-0.48 0.48} {
    set stripe [expr {$replica_x + $finger}]
    via via1 $stripe [expr {$replica_y - 1.7}] 0.32
    vwire metal2 $stripe [expr {$replica_y - 1.7}] $vcm_y 0.32
}
hwire metal2 $vcm_y [expr {$replica_x - 0.64}] $edge 0.5
pin vcm metal2 [expr {$edge - 0.2}] $vcm_y
via via1 [expr {$replica_x + 1.05}] $replica_y 0.32
via via1 $rail $replica_y 0.32
hwire metal2 $replica_y [expr {$replica_x + 1.05}] $rail 0.4

# vg bus and decoupling
# the vg stack sits well above the cap, because unrelated metal3 must stay 1.34 um from the MIM
hwire metal2 $vg_y -$resistor_x $resistor_x 0.5
pin vg metal2 -3.0 $vg_y
place mixer_decoupling CVG 0 $decoupling_y
via via2 0 $vg_y
rect metal3 -0.3 [expr {$vg_y - 0.3}] 0.3 [expr {$vg_y + 0.3}]
via via3 0 $vg_y
vwire metal4 0 $vg_y [expr {$decoupling_y + 9.0}] 1.0
foreach sign {-1 1} {
    set x [expr {$rail * $sign}]
    stack $x $decoupling_y
    hwire metal3 $decoupling_y [expr {10.8 * $sign}] $x 0.6
}
pin vssa metal1 -$rail -20.0

gds write mixer.gds
quit -noprompt

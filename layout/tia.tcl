# the TIA's devices, placed in two rows about one met3 routing channel
set topcell tia
source [file join [file dirname [file normalize [info script]]] draw.tcl]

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

# channel: quiet nets sit between the p and n sides of the sensitive ones; ports are
# labelled at the left end of their tracks
tracks {vdda if_p vssa if_n en x_p ib x_n enb z_p vcm z_n tail drv_p bb_p ctail drv_n bb_n ctail_r sense cm_o cm_d} \
    2.5 1.2 {if_p if_n bb_p bb_n drv_p drv_n vcm ib en enb vdda vssa}

save tia
gds write tia.gds
quit -noprompt

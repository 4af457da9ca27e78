# halrail_bias layout

# Paint in microns on the 5 nm grid
source [file join [file dirname [info script]] paint.tcl]

# Keep the via's metal low, so that it clears a contact column above a gate pad
proc via1 {x y} {
    patch m1 $x $y 0.16 0.13
    patch m2 $x $y 0.16 0.13
    patch via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    patch m2 $x $y 0.185 0.185
    patch m3 $x $y 0.185 0.185
    patch via2 $x $y 0.14 0.14
}

# Draw one device into its own cell, and keep where its first contact, the
# bottom of its diffusion and its gate pads sit, for placement
proc fet {cell kind w l nf side} {
    load $cell -silent
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params topc [expr {$side eq "top"}]
    dict set params botc [expr {$side eq "bottom"}]
    sky130::sky130_fd_pr__${kind}_draw $params
    select top cell
    select area [string index $kind 0]diff
    lassign [select bbox] x1 y1 x2 y2
    set scale [expr {double($w) / ($y2 - $y1)}]
    select top cell
    select area polycont
    lassign [select bbox] px1 py1 px2 py2
    select clear
    set ::origin($cell) [list [expr {$x1 * $scale + 0.145}] [expr {$y1 * $scale}]]
    set ::pad($cell) [expr {(($py1 + $py2) / 2.0 - $y1) * $scale}]
    set ::pitch($cell) [expr {$l + 0.29}]
    set ::fingers($cell) $nf
}

# Place a device with its first contact at x and the bottom of its diffusion
# at y, and return its contact positions
proc place {cell x y} {
    lassign $::origin($cell) dx dy
    box values [um [expr {$x - $dx}]] [um [expr {$y - $dy}]] \
        [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    getcell $cell child 0 0
    set positions {}
    for {set k 0} {$k <= $::fingers($cell)} {incr k} {
        lappend positions [expr {$x + $k * $::pitch($cell)}]
    }
    return $positions
}

# Center of the gate pad of finger k of a device placed at x, y
proc gate {cell x y k} {
    return [list [expr {$x + ($k + 0.5) * $::pitch($cell)}] [expr {$y + $::pad($cell)}]]
}

# Horizontal m2 from x1 to x2 at y
proc track {y x1 x2 {height 0.3}} {
    rect m2 [expr {min($x1, $x2) - 0.185}] [expr {$y - $height / 2}] \
        [expr {max($x1, $x2) + 0.185}] [expr {$y + $height / 2}]
}

# Drop from m2 at x, y1 to m2 at y2 through m3
proc drop {x y1 y2} {
    via2 $x $y1
    rect m3 [expr {$x - 0.185}] $y1 [expr {$x + 0.185}] $y2
    via2 $x $y2
}

# Join a gate pad at height padY to the contact column at x, on the side
# given, down or up to the diffusion's edge
proc tiegate {x padY edge side} {
    set outer [expr {$side eq "right" ? $x + 0.115 : $x - 0.115}]
    set inner [expr {$side eq "right" ? $x - 0.5 : $x + 0.5}]
    rect m1 $outer [expr {$padY - 0.115}] $inner [expr {$padY + 0.115}]
    rect m1 [expr {$x - 0.115}] $padY [expr {$x + 0.115}] $edge
}

# Run a contact column in m1 from the diffusion to a rail or a bar
proc column {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Draw a tap strip with metal 1 over it
proc tap {kind x1 x2 y} {
    rect ${kind}sd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect ${kind}sc [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.24}] [expr {$y - 0.145}] [expr {$x2 - 0.24}] [expr {$y + 0.145}]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Bar joining gate pads at padY from x1 to x2
proc bar {padY x1 x2} {
    rect m1 $x1 [expr {$padY - 0.115}] $x2 [expr {$padY + 0.115}]
}

# Draw the device cells
puts "halrail_bias: drawing the devices"
fet halrail_bias_mirror_end nfet_01v8_lvt 1 2 2 bottom
fet halrail_bias_mirror_single nfet_01v8_lvt 1 2 1 bottom
fet halrail_bias_mirror_core nfet_01v8_lvt 1 2 4 bottom
fet halrail_bias_sources_end pfet_01v8_lvt 8 4 2 top
fet halrail_bias_sources_core pfet_01v8_lvt 8 4 4 top
fet halrail_bias_senseup pfet_01v8 0.42 10 1 bottom
fet halrail_bias_pullups pfet_01v8_lvt 0.42 1 2 bottom
fet halrail_bias_pc pfet_01v8_lvt 1.2 2 1 bottom
fet halrail_bias_nc nfet_01v8_lvt 0.7 3 1 bottom
fet halrail_bias_pulldowns nfet_01v8 0.42 1 2 bottom
fet halrail_bias_offref nfet_01v8 0.42 1 1 bottom
fet halrail_bias_sensedn nfet_01v8_lvt 1 0.5 1 bottom
fet halrail_bias_invn nfet_01v8 0.42 0.15 1 bottom
fet halrail_bias_invp pfet_01v8 0.84 0.15 1 bottom
fet halrail_bias_enbn nfet_01v8 2 0.15 1 bottom
fet halrail_bias_enbp pfet_01v8 4 0.15 1 top
fet halrail_bias_wake nfet_01v8 1 0.5 2 bottom
load halrail_bias -silent

# Stack the rows from the bottom: six tracks, the NMOS row, the p-tap, the
# small PMOS devices, the n-tap and the PMOS row
set yN 0.0
set padN [lindex [gate halrail_bias_mirror_core 0 $yN 0] 1]
for {set k 1} {$k <= 6} {incr k} {
    set track$k [expr {$padN - 0.6 * $k}]
}
set yPtap [expr {$yN + 1.505}]
set yS [expr {$yPtap + 1.005}]
set padS [lindex [gate halrail_bias_pullups 0 $yS 0] 1]
set yNtap [expr {$yS + 1.705}]
set yP [expr {$yNtap + 0.505}]
set topP [expr {$yP + 8.0}]
set padP [expr {$topP + 0.32}]

# Place the small NMOS devices left of the mirror row. The gaps after each
# device keep the m3 drops on facing contacts apart. The wide one after sensedn
# keeps the mirror under the PMOS row and carries the en_buf drop to the pull-ups.
puts "halrail_bias: placing the NMOS devices"
set x 1.0
foreach {cell gap} {nc 1.0 pulldowns 0.56 offref 1.0 sensedn 3.58 wake 1.0} {
    set $cell [place halrail_bias_$cell $x $yN]
    set x [expr {[lindex [set $cell] end] + $gap}]
}

# Place the NMOS mirror: dummy and nb, pc, then pb, ref, ref, pb, mirrored.
# The breaks keep ref in the middle with pb and pc about it.
set mirror {}
foreach cell {end single core single end} {
    set positions [place halrail_bias_mirror_$cell $x $yN]
    lappend mirror {*}$positions
    set x [expr {[lindex $positions end] + 0.56}]
}
lassign $mirror a0 a1 a2 b0 b1 c0 c1 c2 c3 c4 d0 d1 e0 e1 e2
set xRight [expr {$e2 + 0.49}]

# Place the PMOS mirror: dummy and nc, then nb, pb, pb, nb, then nc and dummy
puts "halrail_bias: placing the PMOS devices"
set x 3.9
set sources {}
foreach cell {end core end} {
    set positions [place halrail_bias_sources_$cell $x $yP]
    lappend sources {*}$positions
    set x [expr {[lindex $positions end] + 0.56}]
}
lassign $sources p0 p1 p2 q0 q1 q2 q3 q4 r0 r1 r2

# Place the small PMOS devices over the NMOS contacts that they share a net
# with, so that their drops run straight down
set senseX [lindex $sensedn 0]
set senseup [place halrail_bias_senseup [expr {$senseX - 10.29}] $yS]
set pullups [place halrail_bias_pullups [expr {[lindex $wake 2] - 2.58}] $yS]
set pcDiode [place halrail_bias_pc [expr {$d1 - 2.29}] $yS]
set enBufX [expr {[lindex $pullups 0] - 0.79}]

# Place the enable buffer in a column left of the rows, each inverter's NMOS
# under its PMOS. The enb driver is too tall for the small rows, so its NMOS
# hangs below the NMOS row and its PMOS stands in the PMOS row.
puts "halrail_bias: placing the enable buffer"
set colLeft -5.4
set inv1 [list [place halrail_bias_invn -4.3 $yN] [place halrail_bias_invp -4.3 $yS]]
set inv2 [list [place halrail_bias_invn -2.6 $yN] [place halrail_bias_invp -2.6 $yS]]
set inv3 [list [place halrail_bias_enbn -0.9 [expr {$yN - 1.0}]] [place halrail_bias_enbp -0.9 $yP]]

# Draw the well and the taps
puts "halrail_bias: drawing the well and the taps"
rect nwell $colLeft [expr {$yS - 0.5}] [expr {$xRight - 0.3}] [expr {$padP + 0.26}]
tap n [expr {$colLeft + 0.3}] [expr {$xRight - 0.6}] $yNtap
tap p [expr {$colLeft + 0.3}] [expr {$xRight - 0.3}] $yPtap

# Tie the sources to the rails
foreach x [list [lindex $nc 0] [lindex $pulldowns 1] [lindex $offref 0] [lindex $sensedn 1] \
        [lindex $wake 0] $a0 $a1 $b1 $c1 $c3 $d0 $e1 $e2 [lindex $inv1 0 0] [lindex $inv2 0 0]] {
    column $x [expr {$yN + 0.1}] $yPtap
}
column [lindex $inv3 0 0] [expr {$yN + 0.9}] $yPtap
foreach x [list [lindex $senseup 0] [lindex $pullups 1] [lindex $pcDiode 0] [lindex $inv1 1 0] \
        [lindex $inv2 1 0]] {
    column $x [expr {$yS + 0.1}] $yNtap
}
column [lindex $inv3 1 0] $yNtap [expr {$yP + 0.1}]
foreach x [list $p0 $p1 $q1 $q3 $r1 $r2] {
    column $x $yNtap [expr {$yP + 0.1}]
}

# Wire the NMOS mirror
puts "halrail_bias: wiring the NMOS mirror"
tiegate $a0 $padN $yN left
tiegate $a2 $padN $yN right
tiegate $e0 $padN $yN left
tiegate $e2 $padN $yN right
bar $padN [expr {$b0 + 0.165}] [expr {$d1 - 0.165}]
column $c2 $padN [expr {$yN + 0.1}]
set pbY [expr {$yN + 0.85}]
track $pbY [lindex $wake 2] $c4
foreach x [list [lindex $wake 2] $c0 $c4] {
    via1 $x $pbY
}
foreach x [list $b0 $d1] {
    via1 $x [expr {$yN + 0.3}]
    via2 $x [expr {$yN + 0.3}]
}
drop $b0 [expr {$yN + 0.3}] $track6
set ibiasX [lindex [gate halrail_bias_mirror_single $b0 $yN 0] 0]
via1 $ibiasX $padN
drop $ibiasX $padN $track3
set nbLeft [lindex [gate halrail_bias_mirror_end $a0 $yN 1] 0]
set nbRight [lindex [gate halrail_bias_mirror_end $e0 $yN 0] 0]
via1 $nbLeft $padN
drop $nbLeft $padN $track5

# Wire the small NMOS devices
puts "halrail_bias: wiring the small NMOS devices"
set ncX [lindex $nc 1]
tiegate $ncX [expr {$yN + $::pad(halrail_bias_nc)}] $yN right
rect m1 $ncX [expr {$yN + 0.05}] [lindex $pulldowns 0] [expr {$yN + 0.37}]
via1 $ncX [expr {$yN + 0.35}]
via2 $ncX [expr {$yN + 0.35}]
bar $padN [expr {[lindex $pulldowns 0] + 0.165}] [expr {[lindex $offref 1] - 0.165}]
set enbBar [lindex [gate halrail_bias_pulldowns [lindex $pulldowns 0] $yN 0] 0]
foreach {x y target} [list $enbBar $padN $track2 [lindex $pulldowns 2] [expr {$yN + 0.21}] $track5 \
        [lindex $offref 1] [expr {$yN + 0.21}] $track3] {
    via1 $x $y
    drop $x $y $target
}
via1 $senseX [expr {$yN + 0.5}]
via2 $senseX [expr {$yN + 0.5}]
lassign [gate halrail_bias_sensedn $senseX $yN 0] x y
via1 $x $y
track $y $x [lindex $sensedn 1] 0.26
drop [lindex $sensedn 1] $y $track5
lassign [gate halrail_bias_wake [lindex $wake 0] $yN 0] x y
via1 $x $y
rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track1
lassign [gate halrail_bias_wake [lindex $wake 0] $yN 1] x y
via1 $x $y
drop $x $y $track4

# Wire the PMOS mirror
puts "halrail_bias: wiring the PMOS mirror"
tiegate $p0 $padP $topP left
tiegate $r2 $padP $topP right
bar $padP [expr {$p1 + 0.165}] [expr {$r1 - 0.165}]
column $q2 [expr {$topP - 0.1}] $padP
set nbY [expr {$yP + 4.8}]
set ncY [expr {$yP + 2.8}]
rect m2 $q0 [expr {$nbY - 0.2}] $xRight [expr {$nbY + 0.2}]
rect m2 $ncX [expr {$ncY - 0.2}] $xRight [expr {$ncY + 0.2}]
foreach x [list $q0 $q4] {
    via1 $x $nbY
}
foreach x [list $p2 $r0] {
    via1 $x $ncY
}

# Run nc down to its diode and nb down to the right nb diode
drop $ncX $ncY [expr {$yN + 0.35}]
via1 $nbRight $padN
via2 $nbRight $padN
drop $nbRight $nbY $track5

# Run pb from the PMOS gates down to the NMOS mirror
puts "halrail_bias: wiring pb"
set spine [expr {([lindex $wake 2] + $a0) / 2}]
via1 $spine $padP
drop $spine $padP $pbY
set pullupPb [lindex $pullups 2]
via1 $pullupPb [expr {$yS + 0.21}]
track [expr {$yS + 0.21}] $pullupPb $spine 0.26
via2 $spine [expr {$yS + 0.21}]
via1 [expr {$r1 - 0.55}] $padP
rect m2 [expr {$r1 - 0.55}] [expr {$padP - 0.15}] $xRight [expr {$padP + 0.15}]

# Wire the small PMOS devices
puts "halrail_bias: wiring the small PMOS devices"
lassign [gate halrail_bias_senseup [lindex $senseup 0] $yS 0] x y
bar $y [expr {$x - 4.9}] [expr {$x + 4.9}]
rect m1 [expr {$x - 3.2}] $yPtap [expr {$x - 2.7}] $y
bar $padS [expr {$enBufX - 0.165}] [expr {[lindex $pullups 2] - 0.165}]
set pcX [lindex $pcDiode 1]
tiegate $pcX [expr {$yS + $::pad(halrail_bias_pc)}] $yS right
foreach {x y target} [list $senseX [expr {$yS + 0.21}] $track4 \
        $enBufX $padS $track1 [lindex $pullups 0] [expr {$yS + 0.21}] $track6 \
        $pcX [expr {$yS + 0.6}] $track6] {
    via1 $x $y
    drop $x $y $target
}

# Wire the enable buffer. Each input runs on m3 left of its inverter, each
# output on m2 over the drains, and the links cross the p-tap on m2.
puts "halrail_bias: wiring the enable buffer"
set linkY [expr {$yN + 1.0}]
set inputs {}
foreach inverter [list $inv1 $inv2] {
    set nfet [lindex $inverter 0]
    set input [expr {[lindex $nfet 0] - 0.6}]
    lappend inputs $input
    foreach {cell y} [list halrail_bias_invn $yN halrail_bias_invp $yS] {
        lassign [gate $cell [lindex $nfet 0] $y 0] x padY
        bar $padY $input $x
        via1 $input $padY
        via2 $input $padY
    }
    rect m3 [expr {$input - 0.185}] $padN [expr {$input + 0.185}] $padS
    set drain [lindex $nfet 1]
    via1 $drain [expr {$yN + 0.21}]
    via1 $drain [expr {$yS + 0.6}]
    rect m2 [expr {$drain - 0.13}] [expr {$yN + 0.21}] [expr {$drain + 0.13}] [expr {$yS + 0.6}]
}

# Drive enb from the last inverter, taking en_buf in from track 1
lassign $inv3 nfet pfet
set input [expr {[lindex $nfet 0] - 0.6}]
lappend inputs $input
lassign [gate halrail_bias_enbn [lindex $nfet 0] [expr {$yN - 1.0}] 0] x padY
bar $padY $input $x
column $input $padY $track1
via1 $input $track1
lassign [gate halrail_bias_enbp [lindex $pfet 0] $yP 0] x padY
bar $padY $input $x
via1 $input $padY
drop $input $padY $track1
set drain [lindex $nfet 1]
via1 $drain [expr {$yN + 0.5}]
via1 $drain [expr {$yP + 0.5}]
rect m2 [expr {$drain - 0.13}] [expr {$yN + 0.5}] [expr {$drain + 0.13}] [expr {$yP + 0.5}]
drop $drain [expr {$yN + 0.5}] $track2

# Link each output to the next input
foreach inverter [list $inv1 $inv2] input [lrange $inputs 1 end] {
    track $linkY [lindex $inverter 0 1] $input
    via2 $input $linkY
}

# Take en from the left edge to the first input
set input [lindex $inputs 0]
drop $input $track4 $padS

# Lay the tracks under the rows
set edge [expr {$colLeft + 0.185}]
track $track1 $edge [lindex [gate halrail_bias_wake [lindex $wake 0] $yN 0] 0]
track $track2 $edge $enbBar
track $track3 $edge $ibiasX
track $track4 $edge $input
track $track4 $senseX [lindex [gate halrail_bias_wake [lindex $wake 0] $yN 1] 0]
track $track5 [lindex $pulldowns 2] $nbRight
track $track6 [lindex $pullups 0] [expr {$xRight - 0.185}]

# Label the ports, the bias outputs on the right edge and the inputs on the left
puts "halrail_bias: labelling the ports"
pin vdd metal1 20.0 $yNtap
pin vss metal1 20.0 $yPtap
set edge [expr {$colLeft + 0.1}]
pin ibias metal2 $edge $track3
pin en metal2 $edge $track4
pin en_buf metal2 $edge $track1
pin enb metal2 $edge $track2
pin pb metal2 [expr {$xRight - 0.1}] $padP
pin pc metal2 [expr {$xRight - 0.1}] $track6
pin nb metal2 [expr {$xRight - 0.1}] $nbY
pin nc metal2 [expr {$xRight - 0.1}] $ncY
port vdd use power
port vss use ground

# Write the GDS
puts "halrail_bias: writing halrail_bias.gds"
select top cell
units microns
lassign [box values] x1 y1 x2 y2
puts [format "halrail_bias: %.3f um by %.3f um, lower left at (%.3f, %.3f)" \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1]
gds write halrail_bias.gds
quit -noprompt

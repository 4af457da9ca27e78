# halrail_fold layout

# Paint in microns on the 5 nm grid
source [file join [file dirname [info script]] paint.tcl]

proc via1 {x y} {
    patch m1 $x $y 0.22 0.19
    patch m2 $x $y 0.22 0.19
    patch via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    patch m2 $x $y 0.19 0.19
    patch m3 $x $y 0.2 0.2
    patch via2 $x $y 0.14 0.14
}

# Draw one device into its own cell. The generator centers the bounding box,
# gate pads included, so the offset of the diffusion is kept for placement.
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
    set ::offset($cell) [expr {($y1 + $y2) / 2.0 * $w / ($y2 - $y1)}]
    select clear
}

# Place a device with its diffusion centered on x, y
proc place {cell x y} {
    set origin [expr {$y - $::offset($cell)}]
    box values [um $x] [um $origin] [um $x] [um $origin]
    getcell $cell child 0 0
}

# List the contact positions of a device centered on x
proc contacts {x l nf} {
    set positions {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend positions [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
    }
    return $positions
}

# Pick the contacts with the given indices
proc pick {positions indices} {
    set picked {}
    foreach k $indices {
        lappend picked [lindex $positions $k]
    }
    return $picked
}

# Run an m2 track at y through the contacts, stretched over any extra points
proc strap {y height xs {extra {}}} {
    set span [lsort -real [concat $xs $extra]]
    rect m2 [expr {[lindex $span 0] - 0.25}] [expr {$y - $height / 2}] \
        [expr {[lindex $span end] + 0.25}] [expr {$y + $height / 2}]
    foreach x $xs {
        via1 $x $y
    }
}

# Run an m3 trunk at x from y1 to y2, landing on the tracks at the given heights
proc trunk {x y1 y2 landings} {
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    foreach y $landings {
        via2 $x $y
    }
}

# Drop from an m3 trunk at x to an m1 gate bar, via1 set beside via2
proc drop {x y} {
    rect m2 [expr {$x - 0.82}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    via1 [expr {$x - 0.6}] $y
    via2 $x $y
}

# Tie the gate pad of an end dummy to its outer contact at x
proc tiegate {x edge reach} {
    set outside [expr {$x < 0 ? -0.115 : 0.115}]
    set inside [expr {$x < 0 ? 0.5 : -0.5}]
    rect m1 [expr {$x + $outside}] $edge [expr {$x + $inside}] [expr {$edge + $reach}]
}

# Draw a tap strip with its contact held back from the ends by inset
proc tap {kind x1 y1 x2 y2 {inset 0.12}} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect ${kind}sc [expr {$x1 + $inset}] [expr {$y1 + 0.12}] [expr {$x2 - $inset}] [expr {$y2 - 0.12}]
    } else {
        rect ${kind}sc [expr {$x1 + 0.12}] [expr {$y1 + $inset}] [expr {$x2 - 0.12}] [expr {$y2 - $inset}]
    }
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
}

# Strap a tap to metal 1 through mcon
proc tapmetal {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {min($x1, $x2) - 0.06}] [expr {min($y1, $y2) - 0.06}] \
        [expr {max($x1, $x2) + 0.06}] [expr {max($y1, $y2) + 0.06}]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Draw the device cells
puts "halrail_fold: drawing the devices"
fet halrail_fold_sources_down pfet_01v8_lvt 8 4 12 bottom
fet halrail_fold_sources_up pfet_01v8_lvt 8 4 12 top
fet halrail_fold_pcascode pfet_01v8_lvt 12 2 4 top
fet halrail_fold_pcascode_dummy pfet_01v8_lvt 12 2 1 top
fet halrail_fold_ncascode nfet_01v8_lvt 6 2 4 bottom
fet halrail_fold_ncascode_dummy nfet_01v8_lvt 6 2 1 bottom
fet halrail_fold_sinks nfet_01v8_lvt 9 4 10 top
load halrail_fold -silent

# Stack the rows from the top rail down
set tapHalf 0.205
set clear 0.3
set ringX 26.39
set pfetPad 0.32
set nfetPad 0.275
set yTop 0.0
set row1 [expr {$yTop - $tapHalf - $clear - 4.0}]
set row2 [expr {$row1 - 8.0 - 2 * $pfetPad}]
set yMid [expr {$row2 - 4.0 - $clear - $tapHalf}]
set row3 [expr {$yMid - $tapHalf - $clear - 4.0}]
set row4 [expr {$row3 - 8.0 - 2 * $pfetPad}]
set yLow [expr {$row4 - 4.0 - $clear - $tapHalf}]
set pcascode [expr {$row4 - 4.0 - 1.5 - 6.0}]
set yNtap [expr {$pcascode - 6.0 - $clear - $tapHalf}]
set yPtap [expr {$yNtap - 2 * $tapHalf - 0.18 - $clear}]
set ncascode [expr {$yPtap - $tapHalf - $clear - 3.0}]
set sinks [expr {$ncascode - 3.0 - 1.2 - 4.5}]
set yBottom [expr {$sinks - 4.5 - $clear - $tapHalf}]

# Place the top sources, A and B in common-centroid order over four rows
puts "halrail_fold: placing the top sources"
set rows [list $row1 down {A B A B A} $row2 up {B A B A B} \
    $row3 down {B A B A B} $row4 up {A B A B A}]
foreach {y side order} $rows {
    place halrail_fold_sources_$side 0 $y
}

# Place the cascode islands in BAAB order, with dummies, and the sinks
puts "halrail_fold: placing the cascodes and sinks"
set islands {-15 B -5 A 5 A 15 B}
set dummyX 21.565
foreach {x half} $islands {
    place halrail_fold_pcascode $x $pcascode
    place halrail_fold_ncascode $x $ncascode
}
foreach x [list -$dummyX $dummyX] {
    place halrail_fold_pcascode_dummy $x $pcascode
    place halrail_fold_ncascode_dummy $x $ncascode
}
place halrail_fold_sinks 0 $sinks

# Draw the well, the tap rings and the rails
puts "halrail_fold: drawing the well and the taps"
set ringOut [expr {$ringX + $tapHalf}]
set railEnd [expr {$ringX - 0.3}]
rect nwell [expr {-$ringOut - 0.18}] [expr {$yNtap - $tapHalf - 0.18}] \
    [expr {$ringOut + 0.18}] [expr {$yTop + $tapHalf + 0.18}]
foreach x [list -$ringX $ringX] {
    tap n [expr {$x - $tapHalf}] $yNtap [expr {$x + $tapHalf}] $yTop
    tap p [expr {$x - $tapHalf}] $yBottom [expr {$x + $tapHalf}] $yPtap
    tapmetal [expr {$x - 0.085}] $yNtap [expr {$x + 0.085}] $yTop
    tapmetal [expr {$x - 0.085}] $yBottom [expr {$x + 0.085}] $yPtap
}
foreach {kind y} [list n $yTop n $yMid n $yLow n $yNtap p $yPtap p $yBottom] {
    tap $kind -$ringOut [expr {$y - $tapHalf}] $ringOut [expr {$y + $tapHalf}] 0.5
}
foreach y [list $yTop $yMid $yLow $yBottom] {
    tapmetal -$railEnd [expr {$y - 0.085}] $railEnd [expr {$y + 0.085}]
    patch m1 0 $y [expr {$ringX + 0.145}] 0.145
}
foreach y [list $yTop $yBottom] {
    patch m1 0 $y [expr {$ringX + 0.145}] 0.25
}

# Keep metal 1 off the middle of the taps between the cascodes, where the drains cross
foreach y [list $yNtap $yPtap] {
    foreach sign {-1 1} {
        tapmetal [expr {$sign * 17.9}] [expr {$y - 0.085}] [expr {$sign * $railEnd}] [expr {$y + 0.085}]
        rect m1 [expr {$sign * 17.84}] [expr {$y - 0.145}] [expr {$sign * $ringX}] [expr {$y + 0.145}]
    }
}

# End the folding nodes' ports on m2 at the right edge, where the demodulating chopper is placed
set rightEdge [expr {$ringOut + 0.18}]
set edgeReach [expr {$rightEdge - 0.25}]

# Wire the top sources on three tracks a row
puts "halrail_fold: wiring the top sources"
set dnaX -2.145
set dnbX 11.0
set sources [contacts 0 4 12]
set first [lindex $sources 0]
set last [lindex $sources end]
foreach {y side order} $rows {
    set drains(A) {}
    set drains(B) {}
    foreach k {2 4 6 8 10} half $order {
        lappend drains($half) [lindex $sources $k]
    }
    strap [expr {$y + 2.6}] 0.8 [pick $sources {0 1 3 5 7 9 11 12}]
    strap [expr {$y + 0.8}] 0.4 $drains(A)
    strap [expr {$y - 0.8}] 0.4 $drains(B) [list -$dnbX $dnbX]

    # Tie the end dummies and their gates to vdd
    set edge [expr {$side eq "down" ? $y - 4.0 : $y + 4.0}]
    set reach [expr {$side eq "down" ? -$pfetPad - 0.115 : $pfetPad + 0.115}]
    tiegate $first $edge $reach
    tiegate $last $edge $reach
    rect m1 -$ringX [expr {$y - 0.5}] $first [expr {$y + 0.5}]
    rect m1 $ringX [expr {$y - 0.5}] $last [expr {$y + 0.5}]
}

# Bring dna and dnb out to the right edge on the lowest row's straps
foreach y [list [expr {$row4 + 0.8}] [expr {$row4 - 0.8}]] {
    rect m2 $dnbX [expr {$y - 0.2}] $rightEdge [expr {$y + 0.2}]
}

# Join the gates of each facing pair of rows on one pb bar
set pbX -19.305
foreach y [list $row1 $row3] {
    set bar [expr {$y - 4.0 - $pfetPad}]
    rect m1 [expr {[lindex $sources 1] + 0.165}] [expr {$bar - 0.115}] \
        [expr {[lindex $sources 11] - 0.165}] [expr {$bar + 0.115}]
    drop $pbX $bar
}
trunk $pbX [expr {$yTop + 0.385}] [expr {$bar - 0.2}] {}

# Join the rows' dna and dnb straps
set centers [list $row1 $row2 $row3 $row4]
trunk $dnaX [expr {$row1 + 1.2}] [expr {$row4 + 0.6}] [lmap y $centers {expr {$y + 0.8}}]
foreach x [list -$dnbX $dnbX] {
    trunk $x [expr {$row1 - 0.4}] [expr {$row4 - 1.0}] [lmap y $centers {expr {$y - 0.8}}]
}

# Run the cascode drains straight down on m1 to keep o1 and mb short
puts "halrail_fold: wiring the cascodes"
set pmosBottom [expr {$pcascode - 6.0}]
set pmosTop [expr {$pcascode + 6.0}]
set nmosTop [expr {$ncascode + 3.0}]
set nmosBottom [expr {$ncascode - 3.0}]
set drains(A) {}
set drains(B) {}
set cascodeSources(A) {}
set cascodeSources(B) {}
foreach {x half} $islands {
    set islandContacts [contacts $x 2 4]
    lappend cascodeSources($half) {*}[pick $islandContacts {0 2 4}]
    foreach drain [pick $islandContacts {1 3}] {
        rect m1 [expr {$drain - 0.115}] $nmosTop [expr {$drain + 0.115}] $pmosBottom
        lappend drains($half) $drain
    }
}

# Strap the cascode sources of each half out to the right edge as fa, fb, ga and gb
set faTrack [expr {$pcascode + 2.0}]
set fbTrack [expr {$pcascode - 2.0}]
set gbTrack [expr {$ncascode + 1.5}]
set gaTrack [expr {$ncascode - 1.5}]
strap $faTrack 0.4 $cascodeSources(A) $edgeReach
strap $fbTrack 0.4 $cascodeSources(B) $edgeReach
strap $gbTrack 0.4 $cascodeSources(B) $edgeReach
strap $gaTrack 0.4 $cascodeSources(A) $edgeReach

# Join the o1 drains on m1 and the mb drains on m2
set o1 [lsort -real $drains(A)]
rect m1 [expr {[lindex $o1 0] - 0.115}] [expr {$yNtap - 0.15}] \
    [expr {[lindex $o1 end] + 0.115}] [expr {$yNtap + 0.15}]
strap $yPtap 0.4 $drains(B)

# Draw the pc bar over the PMOS cascodes and the nc bar under the NMOS ones
set barEnd [expr {15 + 4.58 - 0.165}]
patch m1 0 [expr {$pmosTop + $pfetPad}] $barEnd 0.115
patch m1 0 [expr {$nmosBottom - $nfetPad}] $barEnd 0.115

# Tie the cascode dummies to the tap rails
foreach x [list -$dummyX $dummyX] {
    lassign [contacts $x 2 1] left right
    set outer [expr {$x < 0 ? $left : $right}]
    rect m1 [expr {$left - 0.115}] [expr {$yNtap - 0.115}] [expr {$right + 0.115}] $pmosBottom
    rect m1 [expr {$left - 0.115}] $nmosTop [expr {$right + 0.115}] [expr {$yPtap + 0.115}]
    tiegate $outer $pmosTop [expr {$pfetPad + 0.115}]
    tiegate $outer $nmosBottom [expr {-$nfetPad - 0.115}]
}

# Wire the sinks, pairs in BAAB order, with dummies at the ends
puts "halrail_fold: wiring the sinks"
set sinkContacts [contacts 0 4 10]
set sinkTop [expr {$sinks + 4.5}]
set first [lindex $sinkContacts 0]
set last [lindex $sinkContacts end]
strap [expr {$sinks - 2.5}] 0.8 [pick $sinkContacts {0 1 3 5 7 9 10}]

# Strap dpa and dpb out to the right edge
strap [expr {$sinks + 2.0}] 0.4 [pick $sinkContacts {4 6}] $edgeReach
strap [expr {$sinks + 0.5}] 0.4 [pick $sinkContacts {2 8}] $edgeReach

# Join the sink gates and tie the dummies to vss
rect m1 [expr {[lindex $sinkContacts 1] + 0.165}] [expr {$sinkTop + $nfetPad - 0.115}] \
    [expr {[lindex $sinkContacts 9] - 0.165}] [expr {$sinkTop + $nfetPad + 0.115}]
tiegate $first $sinkTop [expr {$nfetPad + 0.115}]
tiegate $last $sinkTop [expr {$nfetPad + 0.115}]
rect m1 -$ringX [expr {$sinks - 0.5}] $first [expr {$sinks + 0.5}]
rect m1 $ringX [expr {$sinks - 0.5}] $last [expr {$sinks + 0.5}]

# Run mb down to the sink gates
set mbX -6.435
set mbGate [expr {$sinkTop + $nfetPad}]
rect m1 [expr {$mbX - 0.82}] [expr {$mbGate - 0.4}] [expr {$mbX - 0.38}] [expr {$mbGate + 0.115}]
drop $mbX [expr {$mbGate - 0.15}]
trunk $mbX [expr {$mbGate - 0.35}] [expr {$yPtap + 0.2}] [list $yPtap]

# Label the ports
puts "halrail_fold: labelling the ports"
pin vdd metal1 0 $yTop
pin vss metal1 0 $yBottom
set edgePin [expr {$rightEdge - 0.3}]
pin dna metal2 $edgePin [expr {$row4 + 0.8}]
pin dnb metal2 $edgePin [expr {$row4 - 0.8}]
pin fa metal2 $edgePin $faTrack
pin fb metal2 $edgePin $fbTrack
pin gb metal2 $edgePin $gbTrack
pin ga metal2 $edgePin $gaTrack
pin dpa metal2 $edgePin [expr {$sinks + 2.0}]
pin dpb metal2 $edgePin [expr {$sinks + 0.5}]
pin pb metal3 $pbX $yTop
pin pc metal1 0 [expr {$pmosTop + $pfetPad}]
pin nc metal1 0 [expr {$nmosBottom - $nfetPad}]
pin o1 metal1 0 $yNtap
port vdd use power
port vss use ground

# Write the GDS
puts "halrail_fold: writing halrail_fold.gds"
select top cell
units microns
lassign [box values] x1 y1 x2 y2
puts [format "halrail_fold: %.3f um by %.3f um, lower left at (%.3f, %.3f)" \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1]
gds write halrail_fold.gds
quit -noprompt

# halrail_out layout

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

proc via3 {x y} {
    patch m3 $x $y 0.2 0.2
    patch m4 $x $y 0.2 0.2
    patch via3 $x $y 0.16 0.16
}

# Draw one transistor into its own cell, gate contacts on the given side.
# The offset of the diffusion from the cell's center and the contact pitch are kept.
proc fet {cell kind w l nf side} {
    load $cell -silent
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params topc [expr {$side ne "bottom"}]
    dict set params botc [expr {$side ne "top"}]
    sky130::sky130_fd_pr__${kind}_draw $params
    select top cell
    select area [string index $kind 0]diff
    lassign [select bbox] x1 y1 x2 y2
    set ::offset($cell) [expr {($y1 + $y2) / 2.0 * $w / ($y2 - $y1)}]
    set half [expr {$nf > 1 ? max(0.0925, $l / 2.0) : $l / 2.0}]
    # Short gates get a wider pitch, since the generator rounds each half-pitch up to the grid
    set ::pitch($cell) [expr {2 * ceil(($half + 0.29) * 200 - 1e-6) / 200.0 - 0.29}]
    select clear
}

# Place a cell with its diffusion centered on x, y
proc place {cell x y {flip 0}} {
    set origin [expr {$y - $::offset($cell)}]
    box values [um $x] [um $origin] [um $x] [um $origin]
    getcell $cell child 0 0
    if {$flip} {
        sideways
    }
}

# List the contact positions of a device centered on x
proc contacts {cell x nf} {
    set positions {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend positions [expr {$x + ($k - $nf / 2.0) * $::pitch($cell)}]
    }
    return $positions
}

proc pick {positions indices} {
    lmap k $indices {lindex $positions $k}
}

# Gate centers between neighbouring contacts
proc gates {positions} {
    set centers {}
    foreach a [lrange $positions 0 end-1] b [lrange $positions 1 end] {
        lappend centers [expr {($a + $b) / 2.0}]
    }
    return $centers
}

# Run an m2 track at y through the contacts, with via1 rows at the given offsets
proc strap {y height xs {extra {}} {rows 0}} {
    set span [lsort -real [concat $xs $extra]]
    rect m2 [expr {[lindex $span 0] - 0.25}] [expr {$y - $height / 2}] \
        [expr {[lindex $span end] + 0.25}] [expr {$y + $height / 2}]
    foreach x $xs {
        foreach dy $rows {
            via1 $x [expr {$y + $dy}]
        }
    }
}

# Run an m3 trunk at x from y1 to y2, landing on m2 at the given heights
proc trunk {x y1 y2 landings {width 0.4}} {
    rect m3 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
    foreach y $landings {
        via2 $x $y
    }
}

# Extend a contact column on m1 from y1 to y2
proc column {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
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
puts "halrail_out: drawing the devices"
fet halrail_out_driver pfet_01v8 10 0.18 30 both
fet halrail_out_bias pfet_01v8_lvt 8 4 6 bottom
fet halrail_out_sinks nfet_01v8_lvt 8 1 6 top
fet halrail_out_diode nfet_01v8_lvt 8 1 1 top
fet halrail_out_header pfet_01v8 10 0.15 8 bottom
fet halrail_out_pulldown nfet_01v8 0.42 1 1 bottom

# Draw the capacitor and the resistor centered on their cells' origins.
# The capacitor's dialog stops W and L at 30 um, but its draw procedure and the
# rules take 32.5 um. The resistor has generators for fixed widths only, and
# the 1.41 um one draws the 1 um width as given.
foreach {cell kind w l} {halrail_out_miller cap_mim_m3_1 32.5 32.5 halrail_out_nulling res_high_po_1p41 1 23} {
    load $cell -silent
    set params [sky130::sky130_fd_pr__${kind}_defaults]
    dict set params w $w
    dict set params l $l
    sky130::sky130_fd_pr__${kind}_draw $params
    set ::offset($cell) 0
}
load halrail_out -silent

# Stack the rows from the top rail down: bias, driver, sinks
set tapHalf 0.205
set clear 0.3
set yTop 0.0
set biasRow [expr {$yTop - $tapHalf - $clear - 4.0}]
set pbBar [expr {$biasRow - 4.32}]
set yMid [expr {$pbBar - 0.165 - $clear - $tapHalf}]
set driverRow [expr {$yMid - $tapHalf - $clear - 0.485 - 5.0}]
set wellBottom [expr {$driverRow - 5.5}]
set yPtap [expr {$wellBottom - $clear - $tapHalf}]
set sinkRow [expr {$yPtap - $tapHalf - $clear - 0.44 - 4.0}]
set yBottom [expr {$sinkRow - 4.0 - $clear - $tapHalf}]
set obBar [expr {$sinkRow + 4.275}]

# Set the vertical wires and the tap rings
set outX -10.5
set obX -9.0
set pbX 6.435
set headerX 10.18
set enbX 12.64
set o1X 7.75
set nRing 13.52
set pRing 9.635

# Place the rows, the header, the pull-down, the capacitor and the resistor
puts "halrail_out: placing"
place halrail_out_bias 0 $biasRow
place halrail_out_driver 0 $driverRow
place halrail_out_header $headerX $driverRow
set sinkOffset 5.115
place halrail_out_sinks -$sinkOffset $sinkRow
place halrail_out_diode 0 $sinkRow
place halrail_out_sinks $sinkOffset $sinkRow
set pulldownY [expr {$sinkRow + 2.0}]
place halrail_out_pulldown $enbX $pulldownY

# Mirror the capacitor, so that its bottom-plate contact faces the driver and its
# top plate the resistor. Its m3 keeps 1.34 um from the enb wire beside it.
set capX [expr {$enbX + 18.4}]
set capY [expr {$yBottom + 1.0 + 16.45}]
set capTop [expr {$capY + 16.45}]
place halrail_out_miller $capX $capY 1
set resX [expr {$capX + 18.7}]
set resY [expr {$yBottom + 14.145}]
place halrail_out_nulling $resX $resY

# Draw the n-well, its taps and the vdd rails
puts "halrail_out: drawing the wells and the taps"
set nOut [expr {$nRing + $tapHalf}]
rect nwell [expr {-$nOut - 0.18}] $wellBottom [expr {$nOut + 0.18}] [expr {$yTop + $tapHalf + 0.18}]
foreach y [list $yTop $yMid] {
    tap n -$nOut [expr {$y - $tapHalf}] $nOut [expr {$y + $tapHalf}] 0.5
    tapmetal [expr {-$nRing + 0.3}] [expr {$y - 0.085}] [expr {$nRing - 0.3}] [expr {$y + 0.085}]
    patch m1 0 $y [expr {$nRing + 0.145}] 0.145
}
foreach x [list -$nRing $nRing] {
    tap n [expr {$x - $tapHalf}] $yMid [expr {$x + $tapHalf}] $yTop
    tapmetal [expr {$x - 0.085}] $yMid [expr {$x + 0.085}] $yTop
}
patch m1 0 $yTop $nRing 0.25

# Draw the p taps round the sinks and the vss rail out to the resistor's ring
set pOut [expr {$pRing + $tapHalf}]
tap p -$nOut [expr {$yPtap - $tapHalf}] $nOut [expr {$yPtap + $tapHalf}] 0.5
tapmetal [expr {-$nRing + 0.3}] [expr {$yPtap - 0.085}] [expr {$nRing - 0.3}] [expr {$yPtap + 0.085}]
foreach x [list -$pRing $pRing] {
    tap p [expr {$x - $tapHalf}] $yBottom [expr {$x + $tapHalf}] $yPtap 0.5
    tapmetal [expr {$x - 0.085}] $yBottom [expr {$x + 0.085}] $yPtap
}
tap p -$pOut [expr {$yBottom - $tapHalf}] [expr {$resX - 1.0}] [expr {$yBottom + $tapHalf}] 0.5
tapmetal [expr {-$pRing + 0.3}] [expr {$yBottom - 0.085}] [expr {$resX - 1.5}] [expr {$yBottom + 0.085}]
tapmetal [expr {$resX - 0.5}] [expr {$yBottom - 0.085}] [expr {$resX + 0.5}] [expr {$yBottom + 0.085}]
rect m1 -$pRing [expr {$yBottom - 0.25}] [expr {$resX + 0.56}] [expr {$yBottom + 0.145}]

# Wire the bias row: dummy, four units, dummy, sources up to the rail
puts "halrail_out: wiring the bias row"
set biasContacts [contacts halrail_out_bias 0 6]
foreach x [pick $biasContacts {0 1 3 5 6}] {
    column $x [expr {$biasRow + 3.9}] $yTop
}
strap [expr {$biasRow - 1.0}] 0.4 [pick $biasContacts {2 4}] $obX
rect m1 [expr {[lindex $biasContacts 1] + 0.165}] [expr {$pbBar - 0.115}] \
    [expr {[lindex $biasContacts 5] - 0.165}] [expr {$pbBar + 0.115}]
foreach x [pick $biasContacts {0 6}] {
    tiegate $x [expr {$biasRow - 4.0}] -0.435
}

# Wire the driver and its header: ps and out on wide straps
puts "halrail_out: wiring the driver and the header"
set driverContacts [contacts halrail_out_driver 0 30]
set driverGates [gates $driverContacts]
set sources {}
set drains {}
foreach {source drain} $driverContacts {
    lappend sources $source
    if {$drain ne ""} {lappend drains $drain}
}
set headerContacts [contacts halrail_out_header $headerX 8]
strap [expr {$driverRow + 2.5}] 2.0 [concat $sources [pick $headerContacts {1 3 5 7}]] {} {-0.5 0.5}
strap [expr {$driverRow - 2.5}] 2.0 $drains $outX {-0.5 0.5}

# Join the header's sources on a strap below its top gate pads
strap [expr {$driverRow + 4.3}] 0.8 [pick $headerContacts {0 2 4 6 8}] {} {0}

# Take the sources up to the rail on m1, the first one straight past the pads.
# The generator alternates the pads of a short multi-finger gate, and a top pad
# overlaps each inner source's column. These columns step right into the gap
# over the next bottom-pad gate, narrow until they clear the drains' ends.
set headerTop [expr {$driverRow + 5.0}]
column [lindex $headerContacts 0] [expr {$headerTop - 0.1}] $yMid
foreach x [pick $headerContacts {2 4 6}] {
    rect m1 [expr {$x - 0.115}] [expr {$headerTop - 0.25}] [expr {$x + 0.22}] $headerTop
    rect m1 [expr {$x + 0.05}] $headerTop [expr {$x + 0.22}] [expr {$headerTop + 0.15}]
    rect m1 [expr {$x + 0.05}] [expr {$headerTop + 0.15}] [expr {$x + 0.385}] $yMid
}

# Join the gate pads, odd fingers on top and even ones below, on the right side
set topPads [expr {$driverRow + 5.32}]
set bottomPads [expr {$driverRow - 5.32}]
rect m1 [expr {[lindex $driverGates 1] - 0.145}] [expr {$topPads - 0.115}] [expr {$o1X + 0.15}] [expr {$topPads + 0.115}]
rect m1 [expr {[lindex $driverGates 0] - 0.145}] [expr {$bottomPads - 0.115}] [expr {$o1X + 0.15}] [expr {$bottomPads + 0.115}]
rect m1 [expr {$o1X - 0.15}] [expr {$bottomPads - 0.115}] [expr {$o1X + 0.15}] [expr {$topPads + 0.115}]

# Take o1 to the capacitor's bottom plate, which is o1's port
set plateLeft [expr {$capX - 17.18}]
via1 $o1X $driverRow
set o1Via [expr {$enbX + 0.9}]
rect m2 $o1X [expr {$driverRow - 0.2}] $o1Via [expr {$driverRow + 0.2}]
via2 $o1Via $driverRow
rect m3 [expr {$o1Via - 0.2}] [expr {$driverRow - 0.2}] [expr {$plateLeft + 0.3}] [expr {$driverRow + 0.2}]

# Join the header's gate pads, odd fingers on top and even ones below, on the enb side.
# The top pads are joined on li, so that the source columns can cross them on m1,
# and the pads left on their own are grown to the minimum m1 area.
set headerGates [gates $headerContacts]
rect li [expr {[lindex $headerGates 1] - 0.165}] [expr {$topPads - 0.085}] [expr {[lindex $headerGates 7] + 0.165}] [expr {$topPads + 0.085}]
foreach x [pick $headerGates {1 3 5}] {
    rect m1 [expr {$x - 0.145}] [expr {$topPads - 0.115}] [expr {$x + 0.145}] [expr {$topPads + 0.2}]
}
rect m1 [expr {[lindex $headerGates 7] - 0.145}] [expr {$topPads - 0.115}] [expr {$enbX + 0.15}] [expr {$topPads + 0.115}]
rect m1 [expr {[lindex $headerGates 0] - 0.145}] [expr {$bottomPads - 0.115}] [expr {$enbX + 0.15}] [expr {$bottomPads + 0.115}]
rect m1 [expr {$enbX - 0.15}] [expr {$bottomPads - 0.115}] [expr {$enbX + 0.15}] [expr {$topPads + 0.115}]

# Wire the sinks: dummy, five sinks, diode, five sinks, dummy. The diode has its
# own diffusion, because its drain can't share a contact with the out drains beside it.
puts "halrail_out: wiring the sinks"
set left [contacts halrail_out_sinks -$sinkOffset 6]
set diode [contacts halrail_out_diode 0 1]
set right [contacts halrail_out_sinks $sinkOffset 6]
foreach x [concat [pick $left {0 1 3 5}] [lindex $diode 0] [pick $right {1 3 5 6}]] {
    column $x $yBottom [expr {$sinkRow - 3.9}]
}
set sinkDrains [concat [pick $left {2 4 6}] [pick $right {0 2 4}]]
strap $sinkRow 1.0 $sinkDrains $outX {0}
rect m1 [expr {[lindex $left 1] + 0.165}] [expr {$obBar - 0.115}] \
    [expr {[lindex $right 5] - 0.165}] [expr {$obBar + 0.115}]
column [lindex $diode 1] [expr {$sinkRow + 3.9}] [expr {$obBar + 0.115}]
tiegate [lindex $left 0] [expr {$sinkRow + 4.0}] 0.39
tiegate [lindex $right 6] [expr {$sinkRow + 4.0}] 0.39

# Run ob from the bias drains down to the sink gates and the pull-down's drain.
# It passes the driver on the side away from o1 and crosses out only on m3.
trunk $obX [expr {$obBar - 0.2}] [expr {$biasRow - 0.8}] [list [expr {$biasRow - 1.0}] $obBar]
rect m2 $obX [expr {$obBar - 0.19}] -7.2 [expr {$obBar + 0.19}]
via1 -7.2 $obBar
lassign [contacts halrail_out_pulldown $enbX 1] drain source
via1 7.2 $obBar
rect m2 7.2 [expr {$obBar - 0.19}] $drain [expr {$obBar + 0.19}]
column $drain $pulldownY $obBar
via1 $drain $obBar
column $source $pulldownY $yPtap

# Run out down to the bottom strap and across to the resistor
puts "halrail_out: wiring out and the resistor"
set outY [expr {$yBottom - 0.1}]
trunk $outX [expr {$yBottom - 0.6}] [expr {$driverRow - 1.5}] {} 1.0
foreach y [list [expr {$driverRow - 2.5}] $sinkRow $outY] {
    via2 [expr {$outX - 0.25}] $y
    via2 [expr {$outX + 0.25}] $y
}
rect m2 [expr {$outX - 0.5}] [expr {$yBottom - 0.6}] [expr {$resX + 0.45}] [expr {$yBottom + 0.4}]
set resBottom [expr {$resY - 12.5}]
via1 $resX $resBottom
rect m2 [expr {$resX - 0.25}] $outY [expr {$resX + 0.25}] $resBottom

# Join cc from the top plate to the top of the resistor
set resTop [expr {$resY + 12.5}]
via1 $resX $resTop
via2 $resX $resTop
via3 $resX $resTop
patch m3 $resX $resTop 0.2 0.35
rect m4 [expr {$capX + 15.0}] [expr {$resTop - 0.4}] [expr {$resX + 0.2}] [expr {$resTop + 0.4}]

# Bring pb and enb down from the top edge
set pulldownGate [expr {$pulldownY - 0.485}]
trunk $pbX [expr {$pbBar - 0.2}] $capTop [list $pbBar]
trunk $enbX [expr {$pulldownGate - 0.2}] $capTop [list $bottomPads $pulldownGate]
foreach {x y} [list $pbX $pbBar $enbX $bottomPads $enbX $pulldownGate] {
    via1 $x $y
}

# Label the ports
puts "halrail_out: labelling the ports"
set edge [expr {$capTop - 0.1}]
pin vdd metal1 0 $yTop
pin vss metal1 0 $yBottom
pin pb metal3 $pbX $edge
pin enb metal3 $enbX $edge
rect m3 $plateLeft [expr {$capTop - 0.4}] [expr {$plateLeft + 0.4}] $capTop
pin o1 metal3 [expr {$plateLeft + 0.2}] [expr {$capTop - 0.2}]
pin out metal2 0 [expr {$yBottom - 0.5}]
port vdd use power
port vss use ground

# Write the GDS
puts "halrail_out: writing halrail_out.gds"
select top cell
units microns
lassign [box values] x1 y1 x2 y2
puts [format "halrail_out: %.3f um by %.3f um, lower left at (%.3f, %.3f)" \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1]
gds write halrail_out.gds
quit -noprompt

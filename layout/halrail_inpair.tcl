# halrail_inpair layout

puts "halrail_inpair: drawing devices"
set top halrail_inpair

# Small helpers
proc on_grid {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}
proc centred_box {layer x y w h} {
    rect $layer [expr {$x - $w/2.}] [expr {$y - $h/2.}] [expr {$x + $w/2.}] [expr {$y + $h/2.}]
}
proc hwire {layer y x1 x2 {w 0.32}} { rect $layer [expr {min($x1,$x2)}] [expr {$y - $w/2.}] [expr {max($x1,$x2)}] [expr {$y + $w/2.}] }
proc vwire {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x - $w/2.}] [expr {min($y1,$y2)}] [expr {$x + $w/2.}] [expr {max($y1,$y2)}] }
proc via1 {x y} { centred_box m1 $x $y 0.32 0.32; centred_box m2 $x $y 0.32 0.32; centred_box via1 $x $y 0.26 0.26 }
proc via2 {x y} { centred_box m2 $x $y 0.37 0.37; centred_box m3 $x $y 0.37 0.37; centred_box via2 $x $y 0.28 0.28 }
proc via12 {x y} { via1 $x $y; via2 $x $y }
proc pin {name layer x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
    port make
}

# One device cell from a kit generator: defaults, then the changes.
# Remembers finger pitch, gate contact row and guard ring centre line.
proc device {cell gen args} {
    load ${::top}_$cell -silent
    set p [sky130::sky130_fd_pr__${gen}_defaults]
    foreach {k v} $args { dict set p $k $v }
    sky130::sky130_fd_pr__${gen}_draw $p
    foreach k {nf w l} { set $k [dict get $p $k] }
    set he [expr {$nf > 1 ? max(0.0925, $l/2.) : $l/2.}]
    set ::dx($cell) [expr {2 * ceil(($he + 0.29) * 200 - 1e-6) / 200.0 - 0.29}]
    set ::nf($cell) $nf
    set ::w($cell) $w
    set ::pad($cell) [expr {$w/2. + ([string match p* $gen] ? 0.32 : 0.275)}]
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    set ::rx($cell) [expr {$x2 / 200.0}]
    set ::ry($cell) [expr {$y2 / 200.0}]
    select top cell
    lassign [box values] x1 y1 x2 y2
    set ::bw($cell) [expr {$x2 / 200.0}]             ;# half width and height of the cell (its well)
    set ::bh($cell) [expr {$y2 / 200.0}]
    puts "  $cell: $gen w $w l $l nf $nf, [expr {2 * $::bw($cell)}] x [expr {2 * $::bh($cell)}] um"
}

# Instances: origin of the device cell at (x, y) in the top cell
proc place {inst cell x y} {
    box values 0 0 0 0
    getcell ${::top}_$cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    foreach {k v} [list cell $cell x0 $x y0 $y] { set ::${k}($inst) $v }
}
proc cell_value {inst what} { set ::${what}($::cell($inst)) }
proc column {inst j} { expr {$::x0($inst) + ($j - [cell_value $inst nf] / 2.0) * [cell_value $inst dx]} }
proc finger {inst k} { expr {$::x0($inst) + ($k - ([cell_value $inst nf] - 1) / 2.0) * [cell_value $inst dx]} }
proc top_edge {inst} { expr {$::y0($inst) + [cell_value $inst pad]} }
proc bottom_edge {inst} { expr {$::y0($inst) - [cell_value $inst pad]} }
proc ring_y {inst s} { expr {$::y0($inst) + $s * [cell_value $inst ry]} }
proc ring_x {inst s} { expr {$::x0($inst) + $s * [cell_value $inst rx]} }

# m2 strap at height dy over an instance, with a via1 on each listed column,
# stretched to the x positions in extra
proc strap {inst dy cols {extra {}}} {
    set y [expr {$::y0($inst) + $dy}]
    set xs $extra
    foreach j $cols { lappend xs [column $inst $j]; via1 [column $inst $j] $y }
    hwire m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
}
# source columns run down in m1, between the gate contacts, onto the guard ring
proc tie_down {inst cols} {
    foreach j $cols {
        vwire m1 [column $inst $j] [ring_y $inst -1] [expr {$::y0($inst) - [cell_value $inst w]/2.}] 0.23
    }
}
# a dummy at the end of a row: its gate contact (bottom) and columns joined in m1
proc dummy_bottom {inst j0 j1} {
    set y [bottom_edge $inst]
    hwire m1 $y [expr {[column $inst $j0] - 0.115}] [expr {[column $inst $j1] + 0.115}] 0.23
    tie_down $inst [list $j0 [expr {$j0 + 1}] $j1]
}
# m1 bar over the gate contacts of fingers k0..k1 at the top (1) or bottom (-1)
proc gate_bar {inst k0 k1 s half} {
    set y [expr {$s > 0 ? [top_edge $inst] : [bottom_edge $inst]}]
    hwire m1 $y [expr {[finger $inst $k0] - $half}] [expr {[finger $inst $k1] + $half}] 0.23
    return $y
}
proc series {a b {step 1}} { set r {}; for {set i $a} {$i <= $b} {incr i $step} { lappend r $i }; return $r }

# Device cells
# narrow: gate contacts half as wide, so that source columns pass between them
# P pair halves: source metal on the upper half of each column, drain metal on
# the lower half, which keeps the drains' metal away from the sources'
set narrow {polycov 50 viagate 50}
device pt  pfet_01v8_lvt w 8    l 4    nf 16 {*}$narrow viagb 100
device ph  pfet_01v8     w 10   l 0.15 nf 12 viagb 100 viadrn -50 viasrc +50
device pd  pfet_01v8     w 10   l 0.15 nf 2  viagl 100 viagr 100
device sw  pfet_01v8_lvt w 1.25 l 0.35 nf 6  viagl 100
device nh  nfet_01v8     w 10   l 1    nf 2  viagt 100
device nt  nfet_01v8_lvt w 1    l 2    nf 26 {*}$narrow viagb 100 viagt 100
device s4  nfet_01v8_lvt w 0.75 l 2    nf 1  {*}$narrow viagb 100
device dm  nfet_01v8_lvt w 1    l 1    nf 10 {*}$narrow viagb 100
device swc nfet_01v8_lvt w 6    l 1    nf 2  {*}$narrow viagb 100 viagt 100
device cgd nfet_01v8_lvt w 0.42 l 3    nf 1  {*}$narrow viagb 100

load $top -silent
box values 0 0 0 0

# Placement
puts "halrail_inpair: placing"
set Ynt 0.0                  ;# N tail row
set Yn  11.45                ;# N pair: its ring clears the lines under it
set Yp  30.65                ;# P pair: 4.5 um from the deep n-well, room for seven lines
set Y2  43.25                ;# P tail, lower row: its n-well 1.41 um above the P pair's
set Y1  [expr {$Y2 + 2 * $bh(pt)}]   ;# upper row, n-wells abutting
set XV  5.5                  ;# vss trunk (m3)
set XS  51.0                 ;# sw, cg, hand lines down the right side (m3)
set XC  53.0
set XH  55.0

place pt1 pt $bw(pt) $Y1
place pt2 pt $bw(pt) $Y2

# P row: dummy well, A, B, B, A, dummy well, n-wells 1.27 um apart; the
# switch pair's n-well (vdd) abuts the last dummy's
set x 3.0
foreach {inst kind} {pdl pd pa1 ph pb1 ph pb2 ph pa2 ph pdr pd} {
    place $inst $kind [expr {$x + $bw($kind)}] $Yp
    set x [expr {$x + 2 * $bw($kind) + 1.27}]
}
place sw sw [expr {$x - 1.27 + $bw(sw)}] [expr {$Yp + 2.35}]

# N block: six p-well islands, 0.9 um n-well strips between them, in one deep n-well
set pitch [expr {2 * $bw(nh) + 0.9}]
set xc [expr {($x0(pb1) + $x0(pb2)) / 2}]
foreach inst {ndl na1 nb1 nb2 na2 ndr} k {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
    place $inst nh [expr {$xc + $k * $pitch}] $Yn
}
place nt  nt  35.0  $Ynt
place s4  s4  2.35  $Ynt
place dm  dm  50.0  [expr {$Ynt + 3.6}]
place swc swc 61.0  [expr {$Ynt + 6.5}]
place cgd cgd 61.0  [expr {$Ynt + 12.0}]

# Deep n-well, its ring and the n-well strips between the islands
# The kit's ring reaches 1.03 um into the deep n-well, up to the islands' edges.
puts "halrail_inpair: deep n-well"
set ex [expr {2.5 * $pitch + $bw(nh) + 1.03}]
set ey [expr {$bh(nh) + 1.03}]
set dx0 [expr {$xc - $ex}]; set dx1 [expr {$xc + $ex}]
set dy0 [expr {$Yn - $ey}]; set dy1 [expr {$Yn + $ey}]
box values [on_grid $dx0]um [on_grid $dy0]um [on_grid $dx1]um [on_grid $dy1]um
sky130::deep_nwell_draw
foreach k {-2 -1 0 1 2} {
    set x [expr {$xc + $k * $pitch}]
    rect nwell [expr {$x - 0.45}] [expr {$Yn - $bh(nh)}] [expr {$x + 0.45}] [expr {$Yn + $bh(nh)}]
}
# metal on the ring's taps: bottom and left side, and the start of the top
set rb [expr {$dy0 - 0.03}]; set rl [expr {$dx0 - 0.03}]; set rt [expr {$dy1 + 0.03}]
box values [on_grid [expr {$dx0 + 0.6}]]um [on_grid [expr {$rb - 0.085}]]um [on_grid [expr {$dx1 - 0.6}]]um [on_grid [expr {$rb + 0.085}]]um
sky130::mcon_draw horz
box values [on_grid [expr {$rl - 0.085}]]um [on_grid [expr {$dy0 + 0.6}]]um [on_grid [expr {$rl + 0.085}]]um [on_grid [expr {$dy1 - 0.6}]]um
sky130::mcon_draw vert
box values [on_grid [expr {$dx0 + 0.6}]]um [on_grid [expr {$rt - 0.085}]]um [on_grid [expr {$dx0 + 2.5}]]um [on_grid [expr {$rt + 0.085}]]um
sky130::mcon_draw horz

# P tail rows
puts "halrail_inpair: P tail"
foreach r {pt1 pt2} {
    tie_down $r [series 0 16 2]
    dummy_bottom $r 0 2
    dummy_bottom $r 14 16
    gate_bar $r 2 13 1 1.02
    via12 [finger $r 2] [top_edge $r]                        ;# pb
    strap $r 2.4 {3 5 11 13}                       ;# tp
}
strap pt1 0.8 {7} $XH                              ;# hand
strap pt1 -0.8 {9} $XC                             ;# cg
strap pt2 0.8 {7 9} $XH                            ;# hand
vwire m3 [finger pt1 2] [top_edge pt2] [top_edge pt1]
pin pb metal3 [finger pt1 2] [expr {$Y1 - 2}]
# the two rows' rings joined at both ends, and the vdd label
foreach s {-1 1} {
    set x [expr {[ring_x pt2 $s] - $s * 1.0}]
    box values [on_grid [expr {$x - 0.5}]]um [on_grid [expr {[ring_y pt2 1] - 0.085}]]um [on_grid [expr {$x + 0.5}]]um [on_grid [expr {[ring_y pt2 1] + 0.085}]]um
    sky130::mcon_draw horz
    vwire m1 $x [ring_y pt2 1] [ring_y pt1 -1] 0.4
}
pin vdd metal1 [expr {[ring_x pt2 -1] + 1.0}] [expr {([ring_y pt2 1] + [ring_y pt1 -1]) / 2}]

# P pair
puts "halrail_inpair: P pair"
set L0 [expr {$Yp - 6.70}]   ;# vss
set L1 [expr {$Yp - 7.45}]   ;# dpa
set L2 [expr {$Yp - 8.20}]   ;# dpb
set L3 [expr {$Yp - 8.95}]   ;# inp
set L4 [expr {$Yp - 9.70}]   ;# inn
set L5 [expr {$Yp - 10.45}]  ;# dna
set L6 [expr {$Yp - 11.20}]  ;# dnb
set C1 [expr {$Yp + 6.6}]    ;# vss over the P row
foreach {h dline wline} [list pa1 $L1 $L3 pb1 $L2 $L4 pb2 $L2 $L4 pa2 $L1 $L3] {
    set c $::x0($h)
    strap $h 2.0 [series 0 12 2]                      ;# tp, sources at both ends
    strap $h -2.0 [series 1 11 2]                     ;# drain
    # gates at vss: top contacts (odd fingers) up to the vss line, bottom ones down
    set yt [gate_bar $h 1 11 1 0.145]
    vwire m1 [expr {$c - 0.24}] $yt $C1 0.29
    via1 [expr {$c - 0.24}] $C1
    set yb [gate_bar $h 0 10 -1 0.145]
    via1 [expr {$c - 0.72}] $yb
    vwire m2 [expr {$c - 0.72}] $yb $L0
    via2 [expr {$c - 0.72}] $L0
    # drain down to its line, well tap (bottom of the guard ring) down to its input
    vwire m2 [expr {$c + 1.2}] [expr {$Yp - 2.0}] $dline
    via2 [expr {$c + 1.2}] $dline
    via1 [expr {$c - 2.0}] [ring_y $h -1]
    vwire m2 [expr {$c - 2.0}] [ring_y $h -1] $wline
    via2 [expr {$c - 2.0}] $wline
}
hwire m2 $C1 $XV [expr {$::x0(pa2) - 0.24}]
via2 $XV $C1
# dummy wells: everything on one m1 sheet, tied up to the P tail's ring (vdd)
foreach d {pdl pdr} {
    set c $::x0($d)
    rect m1 [expr {$c - 1.165}] [expr {$Yp - 5.435}] [expr {$c + 1.165}] [expr {$Yp + 5.435}]
    vwire m1 $c $Yp [ring_y pt2 -1] 0.6
}
# tp: P pair sources to both tail rows
foreach h {pb1 pb2} {
    set x $::x0($h)
    via2 $x [expr {$Yp + 2.0}]
    via2 $x [expr {$Y2 + 2.4}]
    via2 $x [expr {$Y1 + 2.4}]
    vwire m3 $x [expr {$Yp + 2.0}] [expr {$Y1 + 2.4}]
}
hwire m2 [expr {$Yp + 2.0}] [column pa1 0] [column sw 4]
pin tp metal2 [expr {($::x0(pb1) + $::x0(pb2)) / 2}] [expr {$Yp + 2.0}]

# Switch pair: sw A B B A sw, dummies at sw
puts "halrail_inpair: switch pair"
set ys $::y0(sw)
strap sw 0.35 {0 1 3 5 6} $XS                      ;# sw
strap sw -0.35 {2 4}                               ;# tp
via2 $XS [expr {$ys + 0.35}]
foreach {k j} {0 0 5 6} {                          ;# dummy gates onto their outer column
    set x [finger sw $k]
    rect m1 [expr {min($x, [column sw $j]) - 0.155}] [expr {[top_edge sw] - 0.115}] [expr {max($x, [column sw $j]) + 0.155}] [expr {[top_edge sw] + 0.115}]
    vwire m1 [column sw $j] [expr {$ys + 0.5}] [top_edge sw] 0.23
}
foreach k {1 2 3 4} { centred_box m1 [finger sw $k] [expr {[top_edge sw] + 0.04}] 0.31 0.31 }
foreach k {0 5} { centred_box m1 [finger sw $k] [expr {[bottom_edge sw] - 0.04}] 0.31 0.31 }
set yb [gate_bar sw 2 3 -1 0.155]                  ;# B gates: inn
vwire m1 $::x0(sw) $yb $L4 0.3
via12 $::x0(sw) $L4
foreach k {1 4} { via1 [finger sw $k] $yb; vwire m2 [finger sw $k] $yb [expr {$ys - 2.1}] }
hwire m2 [expr {$ys - 2.1}] [finger sw 1] [finger sw 4] 0.3   ;# A gates: inp
vwire m2 [finger sw 4] [expr {$ys - 2.1}] $L3
via2 [finger sw 4] $L3
rect m1 [expr {$::x0(pdr) + 1.0}] [expr {$ys - 0.2}] [ring_x sw -1] [expr {$ys + 0.2}]

# Lines between the P row and the N block
hwire m3 $L0 $XV [expr {$::x0(pa2) - 0.72}] 0.4
hwire m3 $L1 [expr {$::x0(pa1) + 1.2}] [expr {$::x0(pa2) + 1.2}] 0.4
hwire m3 $L2 [expr {$::x0(pb1) + 1.2}] [expr {$::x0(pb2) + 1.2}] 0.4
hwire m3 $L3 [expr {$::x0(pa1) - 2.0}] [finger sw 4] 0.4
hwire m3 $L4 [expr {$::x0(pb1) - 2.0}] $::x0(sw) 0.4
hwire m3 $L5 [expr {$::x0(na1)}] [expr {$::x0(na2)}] 0.4
hwire m3 $L6 [expr {$::x0(nb1)}] [expr {$::x0(nb2)}] 0.4
foreach {n y} [list dpa $L1 dpb $L2 inp $L3 inn $L4 dna $L5 dnb $L6] {
    pin $n metal3 [expr {$xc + ($n in {dpa dna} ? 3.0 : 0.0)}] $y
}
vwire m3 $XV $C1 [ring_y nt -1] 0.6
pin vss metal3 $XV [expr {$Yn}]
# vdd down to the deep n-well ring
vwire m1 $::x0(pdl) $Yp [expr {$dy1 + 0.03}] 0.6
hwire m1 [expr {$dy1 + 0.03}] $::x0(pdl) [expr {$dx0 + 2.5}] 0.6

# N pair
puts "halrail_inpair: N pair"
set T3 [expr {$Ynt + 3.35}]   ;# vss under the N block
set T2 [expr {$Ynt + 2.6}]    ;# tn
foreach {h dline wline} [list na1 $L5 $L3 nb1 $L6 $L4 nb2 $L6 $L4 na2 $L5 $L3] {
    set c $::x0($h)
    strap $h -2.0 {0 2}                            ;# tn
    vwire m2 [expr {$c - 0.6}] [expr {$Yn - 2.0}] $T2
    via2 [expr {$c - 0.6}] $T2
    via1 $c [expr {$Yn + 2.0}]                       ;# drain up to its line
    vwire m2 $c [expr {$Yn + 2.0}] $dline
    via2 $c $dline
    via1 [expr {$c - 1.0}] [ring_y $h 1]              ;# p-well tap up to its input
    vwire m2 [expr {$c - 1.0}] [ring_y $h 1] $wline
    via2 [expr {$c - 1.0}] $wline
    set yb [gate_bar $h 0 1 -1 0.48]               ;# gates at vdd, down to the ring
    vwire m1 [expr {$c + 0.6}] $yb $rb 0.3
}
foreach d {ndl ndr} {                              ;# dummy islands at vss
    set c $::x0($d)
    rect m1 [expr {$c - 1.405}] [expr {$Yn - 5.39}] [expr {$c + 1.405}] [expr {[ring_y $d 1] + 0.115}]
    via1 $c [expr {$Yn - 4.5}]
    vwire m2 $c [expr {$Yn - 4.5}] $T3
    via2 $c $T3
}
hwire m3 $T3 $XV [expr {$::x0(ndr)}] 0.4
hwire m3 $T2 [expr {$::x0(na1) - 0.6}] [expr {[ring_x dm -1] - 1.3}] 0.4
pin tn metal3 $xc $T2

# N tail row, and the dead-band sink
puts "halrail_inpair: N tail"
tie_down nt [series 0 26 2]
dummy_bottom nt 0 2
dummy_bottom nt 24 26
gate_bar nt 2 23 1 0.52
strap nt 0.25 {3 5 9 11 15 17 21 23}                ;# tn
strap nt -0.25 {7 13 19} [list $XS [column s4 0]]      ;# sw
via1 [column s4 0] [expr {$Ynt - 0.25}]
via2 $XS [expr {$Ynt - 0.25}]
via2 $::x0(nt) [expr {$Ynt + 0.25}]
vwire m3 $::x0(nt) [expr {$Ynt + 0.25}] $T2
via12 $XV [ring_y nt -1]
# nb: gates of the row and of the dead-band sink
set yg [top_edge nt]
via1 [finger nt 2] $yg
via1 $::x0(s4) [top_edge s4]
hwire m2 $yg [finger nt 2] $::x0(s4) 0.3
vwire m2 $::x0(s4) [top_edge s4] $yg
pin nb metal2 [expr {[finger nt 2] - 2}] $yg
tie_down s4 {1}
rect m1 $::x0(s4) [expr {$Ynt - 1.4}] [expr {[ring_x nt -1] + 0.6}] [expr {$Ynt - 0.975}]

# Handed-current mirror, common-gate switch, its diode
puts "halrail_inpair: tail switch"
# mirror, columns vss vss hand vss tn vss tn vss hand vss vss: dummy, A A, B B, B B, A A, dummy
tie_down dm {0 1 3 5 7 9 10}
dummy_bottom dm 0 1
dummy_bottom dm 9 10
gate_bar dm 1 8 1 0.27
strap dm 0.25 {2 8} $XH                               ;# hand, and the gates
via1 [finger dm 4] [top_edge dm]
vwire m2 [finger dm 4] [top_edge dm] [expr {$::y0(dm) + 0.25}]
via2 $XH [expr {$::y0(dm) + 0.25}]
set xj [expr {[ring_x dm -1] - 1.5}]                   ;# tn, over to its line
strap dm -0.25 {4 6} $xj
via2 $xj [expr {$::y0(dm) - 0.25}]
vwire m3 $xj [expr {$T2 - 0.2}] [expr {$::y0(dm) - 0.25}] 0.4
vwire m1 [expr {[ring_x dm -1] + 1.0}] [ring_y nt 1] [ring_y dm -1]   ;# vss
# common-gate switch: sw hand sw, gate cg
strap swc 1.5 {0 2} $XS
via2 $XS [expr {$::y0(swc) + 1.5}]
strap swc -1.5 {1} $XH
via2 $XH [expr {$::y0(swc) - 1.5}]
gate_bar swc 0 1 1 0.27
via1 [finger swc 0] [top_edge swc]
hwire m2 [top_edge swc] [finger swc 0] $XC
via2 $XC [top_edge swc]
rect m1 [expr {[ring_x dm 1] - 1.0}] [expr {[ring_y dm -1] - 0.1}] [expr {[ring_x swc -1] + 1.0}] [expr {[ring_y swc -1] + 0.1}]
# diode: cg on its gate and drain
set c [column cgd 0]
rect m1 [expr {$c - 0.115}] [expr {[top_edge cgd] - 0.115}] [expr {$::x0(cgd) - 0.77}] [expr {[top_edge cgd] + 0.115}]
vwire m1 $c $::y0(cgd) [top_edge cgd] 0.23
tie_down cgd {1}
via1 $c $::y0(cgd)
hwire m2 $::y0(cgd) $c $XC
via2 $XC $::y0(cgd)
vwire m1 $::x0(cgd) [ring_y swc 1] [ring_y cgd -1]
# the lines down the right side
vwire m3 $XS [expr {$ys + 0.35}] [expr {$Ynt - 0.25}]
vwire m3 $XC [expr {$Y1 - 0.8}] [top_edge swc]
vwire m3 $XH [expr {$Y1 + 0.8}] [expr {$::y0(dm) + 0.25}]
via2 $XC [expr {$Y1 - 0.8}]
via2 $XH [expr {$Y1 + 0.8}]
via2 $XH [expr {$Y2 + 0.8}]

# Write
puts "halrail_inpair: writing halrail_inpair.gds"
select top cell
puts "halrail_inpair: bounding box [lmap v [box values] {expr {$v / 200.0}}] um"
gds write $top
quit -noprompt

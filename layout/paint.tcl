# halrail layout painting

# Snap to the 5 nm grid and paint in microns
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc patch {layer x y halfWidth halfHeight} {
    rect $layer [expr {$x - $halfWidth}] [expr {$y - $halfHeight}] \
        [expr {$x + $halfWidth}] [expr {$y + $halfHeight}]
}

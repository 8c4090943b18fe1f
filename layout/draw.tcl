# drawing primitives

# 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc set_box {x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    set_box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# one contact of the kit's own drawing, centred on x y
proc contact {kind half x y} {
    set x [grid $x]
    set y [grid $y]
    set_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

proc mcon {x y} { contact mcon 0.085 $x $y }
proc via1 {x y} { contact via1 0.13 $x $y }
proc via2 {x y} { contact via2 0.14 $x $y }
proc via3 {x y} { contact via3 0.16 $x $y }
proc via4 {x y} { contact via4 0.59 $x $y }

# lower left and upper right of a placed cell, in um
proc instance_box {name} {
    select cell $name
    set result {}
    foreach value [box values] {
        lappend result [magic::i2u $value]
    }
    select clear
    return $result
}

# Place one generator device with its lower left corner at x y and return its box.
proc generate {name model parameters x y} {
    set_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
    return [instance_box $name]
}

# label a port on metal, numbered in the subcircuit's order
proc pin {net index layer x y} {
    set_box [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net c $layer
    port make $index
}

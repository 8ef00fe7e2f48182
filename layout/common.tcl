# Drawing primitives shared by every layout script in this folder: rectangles and wires,
# contacts and via stacks, pins, and placing one cell that the kit's generator draws.
# It draws no device of its own and routes nothing. Coordinates are in um.

proc um {value} {format %.3fum $value}

# opens the cell that a script draws, with Magic's own DRC off while drawing
proc start {cell} {
    drc off
    load $cell -silent
    cellname delete (UNNAMED)
}

# saves the generated device cells with the top cell, and writes its GDS
proc finish {cell} {
    select top cell
    writeall force
    gds write $cell.gds
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# a square of one layer centred at x y
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# local interconnect to metal 1
proc mcon {x y} {
    square locali $x $y 0.29
    square metal1 $x $y 0.29
    square mcon $x $y 0.17
}

proc via1 {x y} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    square via1 $x $y 0.26
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square metal3 $x $y 0.33
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

proc via4 {x y} {
    square metal4 $x $y 1.4
    square metal5 $x $y 1.6
    square via4 $x $y 1.18
}

# metal 1 to metal 3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# a rectangle of metal with the port's label on it
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# one generated device, its cell's origin (the device's centre) at x y; "-orient O" first
# among the parameters turns it (90, 180, 270, h, v, as Magic's getcell takes them)
proc place {name device x y args} {
    set orient {}
    if {[lindex $args 0] eq "-orient"} {
        set orient [lindex $args 1]
        set args [lrange $args 2 end]
    }
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def {*}$orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

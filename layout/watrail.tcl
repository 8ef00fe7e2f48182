if {[catch {

source [file join [file dirname [info script]] common.tcl]
foreach leaf {watrail_sampler watrail_buffer watrail_bias watrail_decap watrail_divider} {
    addpath [file join .. $leaf]
}
start watrail

# one leaf, its own origin (lower left corner) at x y; a mirrored leaf ("h") extends to the left
proc leaf {name cell x y {orient {}}} {
    box 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# a pin at the macro's edge, declared as a port for the LEF
proc edge {name layer x1 y1 x2 y2 class use} {
    pin $name $layer $x1 $y1 $x2 $y2
    port make
    port class $class
    port use $use
}

# floorplan: decap at the pad side, then the samplers, buffers and bias, then the
# dividers and the driver; the rail channel left of the axis, the ground channel mirrored right
set width 348.0
set axis 174.0
set row 88.0
set sampler_top [expr {$row + 37.4}]
set buffer_top [expr {$row + 36.6}]
set bias_top [expr {$row + 30.71}]
set upper 142.5

# a net's name on one of its wires, so that the extraction keeps the schematic's name
proc name {net layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

# x of a point dx from the axis, on the channel's side
proc at {side dx} {
    global axis
    expr {$axis + $side * $dx}
}

leaf xdecap watrail_decap 24.5 6.0
leaf xbias watrail_bias [expr {$axis - 28.3}] $row
leaf xsampler watrail_sampler [at -1 36.3] $row h
leaf xsamplerg watrail_sampler [at 1 36.3] $row
leaf xbuffer watrail_buffer [at -1 107.9] $row h
leaf xbufferg watrail_buffer [at 1 107.9] $row
leaf xdivider watrail_divider [at -1 36.3] $upper h

# band between the rows: m2 tracks across both channels, RAIL on m4
set track(VBP) 130.0
set track(ENA) 131.4
set track(ENAB) 132.8
set track(PHI) 134.5
set track(OUT) 134.5
set track(PHIB) 136.5
set track(RAIL) 138.5

hwire metal2 $track(VBP) [at -1 106.4] [at 1 106.4]
hwire metal2 $track(ENA) [at -1 103.4] [at 1 103.4]
hwire metal2 $track(ENAB) [at -1 168.4] [at 1 168.4]
hwire metal2 $track(PHI) [at -1 57.5] [at 1 57.5] 1.0
hwire metal2 $track(PHIB) [at -1 56.7] [at 1 56.7] 1.0
hwire metal4 $track(RAIL) [at -1 37.305] [at 1 37.305] 1.0
foreach net {VBP ENA ENAB PHI PHIB} {
    name $net metal2 [expr {$axis - 10.0}] $track($net)
}

# one channel's sampler and buffer, mirrored about the axis
proc channel {side out hold mid} {
    global row track sampler_top upper

    # clocks into the sampler's top edge; rail and the divider's output straight down
    # from the divider's bottom edge, which lines up with the sampler's pins
    vwire metal3 [at $side 57.5] $sampler_top $track(PHI)
    via2 [at $side 57.5] $track(PHI)
    vwire metal3 [at $side 56.7] $sampler_top $track(PHIB)
    via2 [at $side 56.7] $track(PHIB)
    vwire metal3 [at $side 37.305] $sampler_top $upper
    via3 [at $side 37.305] $track(RAIL)
    vwire metal3 [at $side 62.51] $sampler_top $upper 0.3
    name $mid metal3 [at $side 62.51] [expr {$sampler_top + 1.0}]

    # enable up the divider's inner edge into its metal 1 pin
    set y [expr {$upper + 12.83}]
    vwire metal3 [at $side 34.8] $track(ENA) $y
    via2 [at $side 34.8] $track(ENA)
    stack [at $side 34.8] $y
    hwire metal1 $y [at $side 34.8] [at $side 36.5] 0.23

    # hold, from the sampler's metal 4 pin down to the buffer's input
    set y [expr {$row + 17.4}]
    rect metal4 [at $side 99.5] [expr {$y - 0.25}] [at $side 102.15] [expr {$y + 0.25}]
    via3 [at $side 101.9] $y
    vwire metal3 [at $side 101.9] [expr {$row + 12.5}] $y
    via2 [at $side 101.9] [expr {$row + 12.5}]
    hwire metal2 [expr {$row + 12.5}] [at $side 101.9] [at $side 108.0]
    name $hold metal2 [at $side 104.0] [expr {$row + 12.5}]

    # enable into the buffer's metal 3 pin
    set y [expr {$row + 19.5}]
    vwire metal3 [at $side 103.4] [expr {$y - 0.2}] $track(ENA)
    via2 [at $side 103.4] $track(ENA)
    hwire metal3 $y [at $side 103.4] [at $side 108.1]

    # feedback from the output wire into the buffer's inverting input
    set y [expr {$row + 26.5}]
    vwire metal3 [at $side 104.9] $y $track(OUT)
    via2 [at $side 104.9] $y
    via2 [at $side 104.9] $track(OUT)
    hwire metal2 $y [at $side 104.9] [at $side 108.0]
    hwire metal2 $track(OUT) [at $side 104.9] [at $side 166.4]

    # bias voltage into the buffer's metal 1 pin
    set y [expr {$row + 29.86}]
    vwire metal3 [at $side 106.4] $y $track(VBP)
    via2 [at $side 106.4] $track(VBP)
    stack [at $side 106.4] $y
    hwire metal1 $y [at $side 106.4] [at $side 108.0]

    # output down the outer edge to the pad side
    set y [expr {$row + 19.0}]
    hwire metal3 $y [at $side 164.5] [at $side 166.9] 0.5
    vwire metal3 [at $side 166.4] 0 [expr {$track(OUT) + 0.5}] 1.0
    via2 [at $side 166.4] $track(OUT)

    # disable into the buffer's clamp, on the outer edge
    set y [expr {$row + 3.83}]
    vwire metal3 [at $side 168.4] [expr {$y - 0.15}] $track(ENAB)
    via2 [at $side 168.4] $track(ENAB)
    via2 [at $side 168.4] $y
    rect metal2 [at $side 164.6] [expr {$y - 0.15}] [at $side 168.4] [expr {$y + 0.15}]

    edge $out metal3 [at $side 165.9] 0 [at $side 166.9] 1.0 output signal
}

channel -1 OUT HOLD MID
channel 1 OUTG HOLDG MIDG

# bias: enables from the left gap, VBP up the right gap
set x [expr {$axis - 33.0}]
set y [expr {$row + 20.1}]
vwire metal3 $x $y $track(ENA)
via2 $x $y
via2 $x $track(ENA)
hwire metal2 $y $x [expr {$axis - 28.2}]
set x [expr {$axis - 31.0}]
set y [expr {$row + 23.3}]
vwire metal3 $x [expr {$y - 0.2}] $track(ENAB)
via2 $x $track(ENAB)
hwire metal3 $y $x [expr {$axis - 28.1}]
set x [expr {$axis + 31.0}]
set y [expr {$row + 11.735}]
vwire metal3 $x $y $track(VBP)
via2 $x $y
via2 $x $track(VBP)
hwire metal2 $y [expr {$axis + 28.2}] $x

# rail up the axis on metal 5, ground rail up the right gap
vwire metal5 $axis 0 [expr {$track(RAIL) + 0.8}] 2.0
via4 $axis $track(RAIL)
edge RAIL metal5 [expr {$axis - 1.0}] 0 [expr {$axis + 1.0}] 1.0 input signal

# supplies: VSSA up the left edge and VDDA up the right edge on metal 4, with straps
# along the leaves' bottom and top edges
set height 160.0
rect metal4 0 0 2.5 $height
rect metal4 [expr {$width - 2.5}] 0 $width $height
edge VSSA metal4 0 0 2.5 2.5 inout ground
edge VDDA metal4 [expr {$width - 2.5}] 0 $width 2.5 inout power

proc strap {y1 y2 x1 x2 end} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    for {set x [expr {$x1 + 3.0}]} {$x < $x2 - 2.0} {set x [expr {$x + 5.0}]} {
        via1 $x [expr {($y1 + $y2) / 2.0}]
    }
    foreach y [list [expr {$y1 + 0.6}] [expr {$y2 - 0.6}]] {
        via2 $end $y
        via3 $end $y
    }
}
strap [expr {$row - 2.0}] $row 1.0 [expr {$width - 4.0}] 1.25
strap [expr {$sampler_top + 1.2}] [expr {$sampler_top + 3.2}] 4.0 [expr {$width - 1.0}] [expr {$width - 1.25}]
strap [expr {$upper - 2.0}] $upper 1.0 [expr {$width - 4.0}] 1.25
rect metal1 [at -1 164.9] $buffer_top [at -1 107.9] [expr {$sampler_top + 1.2}]
rect metal1 [at 1 107.9] $buffer_top [at 1 164.9] [expr {$sampler_top + 1.2}]
foreach dx {-20.0 0 20.0} {
    rect metal1 [expr {$axis + $dx - 1.0}] $bias_top [expr {$axis + $dx + 1.0}] [expr {$sampler_top + 1.2}]
}

# decap plates onto the edge straps on metal 4
rect metal4 0 6.0 30.0 7.0
rect metal4 [expr {$width - 30.0}] 83.0 $width 84.0
foreach x {26.0 28.0} {
    via3 $x 6.5
}
foreach x [list [expr {$width - 28.0}] [expr {$width - 26.0}]] {
    via3 $x 83.5
}

# the abstract: the macro's outline, its ports, and every other piece of metal hidden
# under one obstruction a layer
select top cell
property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($height * 100)}]"
save watrail
gds write watrail.gds
lef write watrail.lef -hide

} message]} {
    puts stderr $message
}
quit -noprompt

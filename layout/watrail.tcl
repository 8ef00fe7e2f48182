if {[catch {

source [file join [file dirname [info script]] common.tcl]
foreach leaf {watrail_sampler watrail_buffer watrail_bias watrail_decap watrail_divider watrail_gdivider watrail_clkdrv} {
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
set inner 43.3
set width 362.0
set axis [expr {$width / 2.0}]
set row 88.0
set sampler_top [expr {$row + 37.4}]
set buffer_top [expr {$row + 36.6}]
set bias_top [expr {$row + 30.71}]
set upper 142.5
set height 288.0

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

# x of a point d out from the sampler's inner edge, on the channel's side
proc in {side d} {
    global inner
    at $side [expr {$inner + $d}]
}

leaf xdecap watrail_decap [expr {$axis - 149.5}] 6.0
leaf xbias watrail_bias [expr {$axis - 28.3}] $row
leaf xsampler watrail_sampler [in -1 0] $row h
leaf xsamplerg watrail_sampler [in 1 0] $row
leaf xbuffer watrail_buffer [in -1 71.6] $row h
leaf xbufferg watrail_buffer [in 1 71.6] $row
leaf xdivider watrail_divider [in -1 0] $upper h
leaf xgdivider watrail_gdivider [in 1 0] $upper
leaf xdriver watrail_clkdrv [expr {$axis - 40.0}] $upper

# band between the rows: m2 tracks across both channels, RAIL on m4
set track(VBP) 130.0
set track(ENA) 131.4
set track(ENAB) 132.8
set track(PHI) 134.5
set track(OUT) 134.5
set track(PHIB) 136.5
set track(RAIL) 138.5

hwire metal2 $track(VBP) [in -1 70.1] [in 1 70.1]
hwire metal2 $track(ENA) [in -1 67.1] [in 1 67.1]
hwire metal2 $track(ENAB) [in -1 132.1] [in 1 132.1]
hwire metal2 $track(PHI) [in -1 21.2] [in 1 21.2] 1.0
hwire metal2 $track(PHIB) [in -1 20.4] [in 1 20.4] 1.0
hwire metal4 $track(RAIL) [in -1 1.005] [in 1 1.005] 1.0
foreach net {VBP ENA ENAB PHI PHIB} {
    name $net metal2 [expr {$axis - 10.0}] $track($net)
}

# one channel's sampler and buffer, mirrored about the axis
proc channel {side out hold mid enable} {
    global row track sampler_top upper

    # clocks into the sampler's top edge; rail and the divider's output straight down
    # from the divider's bottom edge, which lines up with the sampler's pins
    vwire metal3 [in $side 21.2] $sampler_top $track(PHI)
    via2 [in $side 21.2] $track(PHI)
    vwire metal3 [in $side 20.4] $sampler_top $track(PHIB)
    via2 [in $side 20.4] $track(PHIB)
    vwire metal3 [in $side 1.005] $sampler_top $upper
    via3 [in $side 1.005] $track(RAIL)
    vwire metal3 [in $side 26.21] $sampler_top $upper 0.3
    name $mid metal3 [in $side 26.21] [expr {$sampler_top + 1.0}]

    # enable up the divider's inner edge into its metal 1 pin
    set y [expr {$upper + $enable}]
    vwire metal3 [in $side -1.5] $track(ENA) $y
    via2 [in $side -1.5] $track(ENA)
    stack [in $side -1.5] $y
    hwire metal1 $y [in $side -1.5] [in $side 0.2] 0.23

    # hold, from the sampler's metal 4 pin down to the buffer's input
    set y [expr {$row + 17.4}]
    rect metal4 [in $side 63.2] [expr {$y - 0.25}] [in $side 65.85] [expr {$y + 0.25}]
    via3 [in $side 65.6] $y
    vwire metal3 [in $side 65.6] [expr {$row + 12.5}] $y
    via2 [in $side 65.6] [expr {$row + 12.5}]
    hwire metal2 [expr {$row + 12.5}] [in $side 65.6] [in $side 71.7]
    name $hold metal2 [in $side 67.7] [expr {$row + 12.5}]

    # enable into the buffer's metal 3 pin
    set y [expr {$row + 19.5}]
    vwire metal3 [in $side 67.1] [expr {$y - 0.2}] $track(ENA)
    via2 [in $side 67.1] $track(ENA)
    hwire metal3 $y [in $side 67.1] [in $side 71.8]

    # feedback from the output wire into the buffer's inverting input
    set y [expr {$row + 26.5}]
    vwire metal3 [in $side 68.6] $y $track(OUT)
    via2 [in $side 68.6] $y
    via2 [in $side 68.6] $track(OUT)
    hwire metal2 $y [in $side 68.6] [in $side 71.7]
    hwire metal2 $track(OUT) [in $side 68.6] [in $side 130.1]

    # bias voltage into the buffer's metal 1 pin
    set y [expr {$row + 29.86}]
    vwire metal3 [in $side 70.1] $y $track(VBP)
    via2 [in $side 70.1] $track(VBP)
    stack [in $side 70.1] $y
    hwire metal1 $y [in $side 70.1] [in $side 71.7]

    # output down the outer edge to the pad side
    set y [expr {$row + 19.0}]
    hwire metal3 $y [in $side 128.2] [in $side 130.6] 0.5
    vwire metal3 [in $side 130.1] 0 [expr {$track(OUT) + 0.5}] 1.0
    via2 [in $side 130.1] $track(OUT)

    # disable into the buffer's clamp, on the outer edge
    set y [expr {$row + 3.83}]
    vwire metal3 [in $side 132.1] [expr {$y - 0.15}] $track(ENAB)
    via2 [in $side 132.1] $track(ENAB)
    via2 [in $side 132.1] $y
    rect metal2 [in $side 128.3] [expr {$y - 0.15}] [in $side 132.1] [expr {$y + 0.15}]

    edge $out metal3 [in $side 129.6] 0 [in $side 130.6] 1.0 output signal
}

channel -1 OUT HOLD MID 12.83
channel 1 OUTG HOLDG MIDG 11.43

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

# driver: PHI and PHIB down into their tracks, the enables into theirs, both 3 um
# wide for the edge currents down to the tracks
rect metal3 [expr {$axis - 3.5}] [expr {$track(PHI) - 0.5}] [expr {$axis - 0.5}] $upper
rect metal3 [expr {$axis + 0.5}] [expr {$track(PHIB) - 0.5}] [expr {$axis + 3.5}] $upper
foreach dx {-3.0 -2.0 -1.0} {
    via2 [expr {$axis + $dx}] $track(PHI)
    via2 [expr {$axis - $dx}] $track(PHIB)
}
vwire metal3 [expr {$axis - 36.0}] $track(ENA) $upper 0.6
via2 [expr {$axis - 36.0}] $track(ENA)
vwire metal3 [expr {$axis - 34.9}] $track(ENAB) $upper 0.6
via2 [expr {$axis - 34.9}] $track(ENAB)

# driver's VDDA strip out through the slot beside it, up on metal 4 and across to
# the VDDA edge strap on metal 5, above the ground rail's end
set y [expr {$upper + 28.5}]
set top [expr {$upper + 62.5}]
set x [expr {$axis + 41.0}]
rect metal2 [expr {$axis + 39.9}] [expr {$y - 1.5}] [expr {$x + 0.6}] [expr {$y + 1.5}]
foreach dy {-1.0 0 1.0} {
    via2 $x [expr {$y + $dy}]
    via3 $x [expr {$y + $dy}]
}
vwire metal4 $x [expr {$y - 1.5}] [expr {$top + 0.7}] 1.2
via4 $x $top
via4 [expr {$width - 1.25}] $top
hwire metal5 $top $x $width 2.0

# logic inputs and VDDD up to the top edge between the dividers
foreach {net x} {ENIN 40.95 CKREL 42.2 CKIN 47.2} {
    set x [expr {$axis - 40.0 + $x}]
    vwire metal3 $x [expr {$upper + 82.5}] $height 0.4
    edge $net metal3 [expr {$x - 0.2}] [expr {$height - 1.0}] [expr {$x + 0.2}] $height input signal
}
set x [expr {$axis - 40.0 + 37.0}]
via2 $x [expr {$upper + 82.0}]
via3 $x [expr {$upper + 82.0}]
vwire metal4 $x [expr {$upper + 81.75}] $height 2.0
edge VDDD metal4 [expr {$x - 1.0}] [expr {$height - 1.0}] [expr {$x + 1.0}] $height inout power

# ground rail up the ground channel's sampler-buffer gap on metal 5, into the ground
# divider's right edge
set x [in 1 66.7]
set y [expr {$upper + 55.8}]
vwire metal5 $x 0 [expr {$y + 0.8}] 2.0
via4 $x $y
via3 $x $y
via2 $x $y
hwire metal3 $y [in 1 63.3] [expr {$x + 0.25}] 3.0
edge GRAIL metal5 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 1.0 input signal

# supplies: VSSA up the left edge and VDDA up the right edge on metal 4, with straps
# along the leaves' bottom and top edges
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
rect metal1 [in -1 128.6] $buffer_top [in -1 71.6] [expr {$sampler_top + 1.2}]
rect metal1 [in 1 71.6] $buffer_top [in 1 128.6] [expr {$sampler_top + 1.2}]
foreach dx {-20.0 0 20.0} {
    rect metal1 [expr {$axis + $dx - 1.0}] $bias_top [expr {$axis + $dx + 1.0}] [expr {$sampler_top + 1.2}]
}

# decap plates onto the edge straps on metal 4
set left [expr {$axis - 149.5}]
set right [expr {$axis + 149.5}]
rect metal4 0 6.0 [expr {$left + 6.0}] 7.0
rect metal4 [expr {$right - 6.0}] 83.0 $width 84.0
foreach dx {1.5 3.0 4.5} {
    via3 [expr {$left + $dx}] 6.5
    via3 [expr {$right - $dx}] 83.5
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

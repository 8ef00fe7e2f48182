if {[catch {

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# one generated device with its origin at x y
proc place {name device x y orient args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def {*}$orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc pad {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} {
    pad locali $x $y 0.29
    pad metal1 $x $y 0.29
    pad mcon $x $y 0.17
}

proc via1 {x y} {
    pad metal1 $x $y 0.32
    pad metal2 $x $y 0.32
    pad via1 $x $y 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.4
    pad metal3 $x $y 0.5
    pad via2 $x $y 0.28
}

proc via3 {x y} {
    pad metal3 $x $y 0.5
    pad metal4 $x $y 0.5
    pad via3 $x $y 0.32
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

load watrail_sampler

# group centre, nmos ring bottom, pmos ring bottom, top edge, right edge
set x0 27.0
set yn 3.1
set yp 18.4
set top 29.5
set right 56.0

# pass gate and dummies
# Dummy halves flank the switch, so every switch finger has its HOLD side next to
# a dummy and the group is mirrored about x0. Rings are aligned at the channel
# side, where every source and drain leaves.
set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5
place mn $nfet $x0 [expr {$yn + 6.955}] {} w 12 l 0.5 nf 2 topc 0 botc 1
place mnd1 $nfet [expr {$x0 - 3.415}] [expr {$yn + 9.955}] {} w 6 l 0.5 nf 1 topc 0 botc 1
place mnd2 $nfet [expr {$x0 + 3.415}] [expr {$yn + 9.955}] {} w 6 l 0.5 nf 1 topc 0 botc 1
place mp $pfet $x0 [expr {$yp + 2.98}] {} w 4 l 0.5 nf 1 topc 1 botc 0
place mpd1 $pfet [expr {$x0 - 3.02}] [expr {$yp + 1.48}] {} w 1 l 0.5 nf 1 topc 1 botc 0
place mpd2 $pfet [expr {$x0 + 3.02}] [expr {$yp + 1.48}] {} w 1 l 0.5 nf 1 topc 1 botc 0
rect nwell [expr {$x0 - 4.56}] [expr {$yp - 0.33}] [expr {$x0 + 4.56}] [expr {$yp + 6.29}]

# well filter and hold capacitor
# The well resistor is five straight 20 um segments in series. A snake of the
# same drawn length extracts about 4 % short.
place rwell sky130_fd_pr__res_high_po_0p35 2.665 13.41 {} w 0.35 l 20 nx 5
place cwell sky130_fd_pr__cap_mim_m3_1 12.73 7.7 {} w 12 l 12
place chold sky130_fd_pr__cap_mim_m3_1 44.4 13.63 90 w 22.4 l 22.4

# vssa strap
rect metal1 0 0 $right 1.0
rect metal2 0 0 $right 1.0
for {set x 2.0} {$x < $right} {set x [expr {$x + 4.0}]} {
    via1 $x 0.5
}
pin VSSA metal2 0 0 $right 1.0

# vssa taps and capacitor bottom plates
foreach x {0.8 2.665 4.5} {
    mcon $x 0.765
}
foreach {dx ring} {-4.4 6.2 -1.46 0.2 1.46 0.2 4.4 6.2} {
    set x [expr {$x0 + $dx}]
    rect locali [expr {$x - 0.085}] 0.4 [expr {$x + 0.085}] [expr {$yn + $ring}]
    mcon $x 0.5
}
rect metal3 5.8 0 19.66 1.5
rect metal3 33.0 0 55.8 1.5
for {set x 6.8} {$x < 19.3} {set x [expr {$x + 2.0}]} {
    via2 $x 0.5
}
for {set x 34.0} {$x < 55.3} {set x [expr {$x + 2.0}]} {
    via2 $x 0.5
}

# hold: channel bars, nmos strips up, pmos strips down
rect metal1 [expr {$x0 - 3.97}] 17.44 [expr {$x0 - 0.63}] 17.76
rect metal1 [expr {$x0 + 0.28}] 17.44 [expr {$x0 + 3.97}] 17.76
rect metal2 [expr {$x0 - 3.97}] 17.4 31.8 17.8
foreach dx {-3.81 -3.02 -0.79 0.79 3.02 3.81} {
    set x [expr {$x0 + $dx}]
    rect metal1 [expr {$x - 0.115}] 16.1 [expr {$x + 0.115}] 17.5
}
foreach dx {-3.415 -2.625 0.395 2.625 3.415} {
    set x [expr {$x0 + $dx}]
    rect metal1 [expr {$x - 0.115}] 17.7 [expr {$x + 0.115}] 19.3
}
foreach dx {-3.4 -1.4 1.4 3.4} {
    via1 [expr {$x0 + $dx}] 17.6
}

# hold to the capacitor top plate
# The via stack stays 1.34 um clear of the capacitor (capm.11).
via2 31.6 17.6
via3 31.6 17.6
rect metal4 31.35 17.35 33.8 17.85
pin HOLD metal4 55.2 13.4 $right 14.0

# mid: nmos drain up to the pmos source, riser to the top edge
rect metal1 [expr {$x0 - 0.115}] 16.1 [expr {$x0 + 0.115}] 19.3
rect metal1 [expr {$x0 - 0.96}] 18.9 [expr {$x0 + 0.115}] 19.3
via1 [expr {$x0 - 0.8}] 19.1
via2 [expr {$x0 - 0.8}] 19.1
rect metal3 [expr {$x0 - 0.95}] 18.9 [expr {$x0 - 0.65}] $top
pin MID metal3 [expr {$x0 - 0.95}] [expr {$top - 0.5}] [expr {$x0 - 0.65}] $top

# phi and phib risers
set phib 20.4
set phi 21.2
rect metal3 [expr {$phib - 0.2}] 1.45 [expr {$phib + 0.2}] $top
rect metal3 [expr {$phi - 0.2}] 2.15 [expr {$phi + 0.2}] $top
pin PHIB metal3 [expr {$phib - 0.2}] [expr {$top - 0.5}] [expr {$phib + 0.2}] $top
pin PHI metal3 [expr {$phi - 0.2}] [expr {$top - 0.5}] [expr {$phi + 0.2}] $top

# bottom clocks: switch gates on phi, dummy gates on phib
rect metal1 [expr {$x0 - 0.625}] [expr {$yn + 0.72}] [expr {$x0 + 0.625}] [expr {$yn + 0.95}]
rect metal1 [expr {$x0 - 0.15}] 2.2 [expr {$x0 + 0.15}] [expr {$yn + 0.9}]
rect metal2 [expr {$phi - 0.2}] 2.2 [expr {$x0 + 0.16}] 2.5
via1 $x0 2.35
via2 $phi 2.35
foreach dx {-3.415 3.415} {
    set x [expr {$x0 + $dx}]
    rect metal1 [expr {$x - 0.15}] 1.5 [expr {$x + 0.15}] [expr {$yn + 6.8}]
    via1 $x 1.65
}
rect metal2 [expr {$phib - 0.2}] 1.5 [expr {$x0 + 3.575}] 1.8
via2 $phib 1.65

# top clocks: switch pmos gate on phib, dummy gates on phi
rect metal1 [expr {$x0 - 0.15}] [expr {$yp + 5.1}] [expr {$x0 + 0.15}] 26.2
via1 $x0 26.05
rect metal2 [expr {$phib - 0.2}] 25.9 [expr {$x0 + 0.16}] 26.2
via2 $phib 26.05
foreach dx {-3.02 3.02} {
    set x [expr {$x0 + $dx}]
    rect metal1 [expr {$x - 0.15}] [expr {$yp + 2.1}] [expr {$x + 0.15}] 25.5
    via1 $x 25.35
}
rect metal2 [expr {$phi - 0.2}] 25.2 [expr {$x0 + 3.18}] 25.5
via2 $phi 25.35

# well: pmos rings, filter capacitor and resistor
foreach dx {-1.51 1.51} {
    rect locali [expr {$x0 + $dx - 0.36}] [expr {$yp + 0.06}] [expr {$x0 + $dx + 0.36}] [expr {$yp + 0.4}]
}
mcon [expr {$x0 - 4.085}] 20.0
rect metal1 4.175 19.8 [expr {$x0 - 4.085}] 20.2
rect metal4 15.8 13.3 16.4 20.2
via3 16.1 20.0
via2 16.1 20.0
via1 16.1 20.0
rect metal1 4.175 1.4 4.475 20.2

# resistor segments in series, rail at the top of the first
rect metal1 0.88 1.6 1.96 3.2
rect metal1 1.71 23.6 2.79 25.2
rect metal1 2.54 1.6 3.62 3.2
rect metal1 3.37 23.6 4.45 25.2
rect metal1 0.855 23.4 1.155 29.16
via1 1.005 29.0
via2 1.005 29.0
pin RAIL metal3 0.805 28.8 1.205 $top

select top cell
writeall force
gds write watrail_sampler.gds

} message]} {
    puts stderr $message
}
quit -noprompt

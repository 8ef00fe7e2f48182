if {[catch {

source [file join [file dirname [info script]] common.tcl]
start watrail_sampler


# group centre, nmos finger width, nmos ring bottom, pmos ring bottom, top edge, right edge
set x0 27.0
set wf 11.0
set yn 3.1
set yp [expr {9.33 + $wf}]
set top [expr {26.4 + $wf}]
set right 63.6

# pass gate and dummies
# Dummy halves flank the switch and the group is mirrored about x0. The nmos
# carries HOLD on its outer and centre strips, the pmos on its centre strip only,
# so that little p+ on HOLD sits in the well. Rings are aligned at the channel
# side, where every source and drain leaves.
set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5
set yc [expr {$yn + 0.955 + $wf / 2}]
set strip [expr {$yc + $wf / 2}]
place mn $nfet $x0 $yc w $wf l 0.5 nf 4 topc 0 botc 1
place mnd1 $nfet [expr {$x0 - 4.205}] $yc w $wf l 0.5 nf 1 topc 0 botc 1
place mnd2 $nfet [expr {$x0 + 4.205}] $yc w $wf l 0.5 nf 1 topc 0 botc 1
place mp $pfet $x0 [expr {$yp + 1.4}] w 0.84 l 0.5 nf 2 topc 1 botc 0
place mpd1 $pfet [expr {$x0 - 3.415}] [expr {$yp + 1.19}] w 0.42 l 0.5 nf 1 topc 1 botc 0
place mpd2 $pfet [expr {$x0 + 3.415}] [expr {$yp + 1.19}] w 0.42 l 0.5 nf 1 topc 1 botc 0
rect nwell [expr {$x0 - 4.955}] [expr {$yp - 0.33}] [expr {$x0 + 4.955}] [expr {$yp + 3.13}]

# well filter and hold capacitor
# The well resistor is five straight 20 um segments in series. A snake of the
# same drawn length extracts about 4 % short.
place rwell sky130_fd_pr__res_high_po_0p35 2.665 13.41 w 0.35 l 20 nx 5
place cwell sky130_fd_pr__cap_mim_m3_1 12.73 7.7 w 12 l 12
place chold sky130_fd_pr__cap_mim_m3_1 48.2 17.43 -orient 90 w 30 l 30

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
foreach dx {-4.955 -1.9 1.9 4.955} {
    set x [expr {$x0 + $dx}]
    rect locali [expr {$x - 0.085}] 0.4 [expr {$x + 0.085}] [expr {$yn + 0.2}]
    mcon $x 0.5
}
rect metal3 5.8 0 19.66 1.5
rect metal3 33.0 0 63.4 1.5
for {set x 6.8} {$x < 19.3} {set x [expr {$x + 2.0}]} {
    via2 $x 0.5
}
for {set x 34.0} {$x < 62.9} {set x [expr {$x + 2.0}]} {
    via2 $x 0.5
}

# hold: nmos strips up, pmos strips down, one bar under the mid bar
# The mid bar lies between HOLD and the well, so HOLD's own bar keeps 1.6 um
# from the well.
set hold [expr {$yn + 4.1 + $wf}]
rect metal2 [expr {$x0 - 4.76}] [expr {$hold - 0.2}] 31.8 [expr {$hold + 0.2}]
foreach dx {-4.6 -1.58 1.58 4.6} {
    set x [expr {$x0 + $dx}]
    rect metal1 [expr {$x - 0.115}] $strip [expr {$x + 0.115}] [expr {$hold + 0.2}]
}
foreach dx {-3.02 3.02} {
    set x [expr {$x0 + $dx}]
    rect metal1 [expr {$x - 0.115}] [expr {$hold - 0.2}] [expr {$x + 0.115}] [expr {$yp + 0.95}]
}
foreach dx {-3.81 0 3.81} {
    set x [expr {$x0 + $dx}]
    rect metal1 [expr {$x - 0.115}] $strip [expr {$x + 0.115}] [expr {$yp + 0.95}]
}
foreach dx {-4.6 -3.81 -3.02 -1.58 0 1.58 3.02 3.81 4.6} {
    via1 [expr {$x0 + $dx}] $hold
}

# hold to the capacitor top plate
# The via stack stays 1.34 um clear of the capacitor (capm.11).
via2 31.6 $hold
via3 31.6 $hold
rect metal4 31.35 [expr {$hold - 0.25}] 33.8 [expr {$hold + 0.25}]
pin HOLD metal4 62.8 17.1 $right 17.7

# mid: nmos strips up to the pmos outer strips, bar, riser to the top edge
set mid [expr {$hold + 1.0}]
foreach dx {-0.79 0.79} {
    set x [expr {$x0 + $dx}]
    rect metal1 [expr {$x - 0.115}] $strip [expr {$x + 0.115}] [expr {$yp + 0.95}]
    via1 $x $mid
}
rect metal2 [expr {$x0 - 0.95}] [expr {$mid - 0.2}] [expr {$x0 + 0.95}] [expr {$mid + 0.2}]
via2 [expr {$x0 - 0.79}] $mid
rect metal3 [expr {$x0 - 0.94}] $mid [expr {$x0 - 0.64}] $top
pin MID metal3 [expr {$x0 - 0.94}] [expr {$top - 0.5}] [expr {$x0 - 0.64}] $top

# phi and phib risers
set phib 20.4
set phi 21.2
rect metal3 [expr {$phib - 0.2}] 1.45 [expr {$phib + 0.2}] $top
rect metal3 [expr {$phi - 0.2}] 2.15 [expr {$phi + 0.2}] $top
pin PHIB metal3 [expr {$phib - 0.2}] [expr {$top - 0.5}] [expr {$phib + 0.2}] $top
pin PHI metal3 [expr {$phi - 0.2}] [expr {$top - 0.5}] [expr {$phi + 0.2}] $top

# bottom clocks: switch gates on phi, dummy gates on phib
rect metal1 [expr {$x0 - 1.415}] [expr {$yn + 0.72}] [expr {$x0 + 1.415}] [expr {$yn + 0.95}]
rect metal1 [expr {$x0 - 0.15}] 2.2 [expr {$x0 + 0.15}] [expr {$yn + 0.9}]
rect metal2 [expr {$phi - 0.2}] 2.2 [expr {$x0 + 0.16}] 2.5
via1 $x0 2.35
via2 $phi 2.35
foreach dx {-4.205 4.205} {
    set x [expr {$x0 + $dx}]
    rect metal1 [expr {$x - 0.15}] 1.5 [expr {$x + 0.15}] [expr {$yn + 0.9}]
    via1 $x 1.65
}
rect metal2 [expr {$phib - 0.2}] 1.5 [expr {$x0 + 4.365}] 1.8
via2 $phib 1.65

# top clocks: switch pmos gates on phib, dummy gates on phi
set clock [expr {$yp + 3.3}]
rect metal1 [expr {$x0 - 0.625}] [expr {$yp + 1.845}] [expr {$x0 + 0.625}] [expr {$yp + 2.075}]
rect metal1 [expr {$x0 - 0.15}] [expr {$yp + 2.0}] [expr {$x0 + 0.15}] [expr {$clock + 0.95}]
via1 $x0 [expr {$clock + 0.8}]
rect metal2 [expr {$phib - 0.2}] [expr {$clock + 0.65}] [expr {$x0 + 0.16}] [expr {$clock + 0.95}]
via2 $phib [expr {$clock + 0.8}]
foreach dx {-3.415 3.415} {
    set x [expr {$x0 + $dx}]
    rect metal1 [expr {$x - 0.15}] [expr {$yp + 1.6}] [expr {$x + 0.15}] [expr {$clock + 0.15}]
    via1 $x $clock
}
rect metal2 [expr {$phi - 0.2}] [expr {$clock - 0.15}] [expr {$x0 + 3.575}] [expr {$clock + 0.15}]
via2 $phi $clock

# well: pmos rings joined on li, filter capacitor and resistor
# The well leaves from the top corner of the outer ring, away from every HOLD strip.
foreach dx {-1.9 1.9} {
    set x [expr {$x0 + $dx}]
    rect locali [expr {$x - 0.45}] [expr {$yp + 1.5}] [expr {$x + 0.45}] [expr {$yp + 1.8}]
}
set well [expr {$yp + 2.235}]
mcon [expr {$x0 - 4.48}] $well
rect metal1 4.175 [expr {$well - 0.15}] [expr {$x0 - 4.48}] [expr {$well + 0.15}]
rect metal4 15.8 13.3 16.4 [expr {$well + 0.25}]
via3 16.1 $well
via2 16.1 $well
via1 16.1 $well
rect metal1 4.175 1.4 4.475 [expr {$well + 0.15}]
# the well net keeps its schematic name in the extraction, where the model's decks probe it
box [um 8.0] [um [expr {$well - 0.15}]] [um 8.3] [um [expr {$well + 0.15}]]
label well c metal1

# resistor segments in series, rail at the top of the first
rect metal1 0.88 1.6 1.96 3.2
rect metal1 1.71 23.6 2.79 25.2
rect metal1 2.54 1.6 3.62 3.2
rect metal1 3.37 23.6 4.45 25.2
rect metal1 0.855 23.4 1.155 [expr {$top - 0.34}]
via1 1.005 [expr {$top - 0.5}]
via2 1.005 [expr {$top - 0.5}]
pin RAIL metal3 0.805 [expr {$top - 0.7}] 1.205 $top

finish watrail_sampler

} message]} {
    puts stderr $message
}
quit -noprompt

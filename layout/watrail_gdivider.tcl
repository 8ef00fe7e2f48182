if {[catch {

source [file join [file dirname [info script]] common.tcl]
start watrail_gdivider

set width 63.6

# vssa strap
rect metal1 0 0 $width 1.0
rect metal2 0 0 $width 1.0
for {set x 1.0} {$x < $width} {set x [expr {$x + 2.0}]} {
    via1 $x 0.5
}
pin VSSA metal2 0 0 $width 1.0

# footswitches, contacted above the channel only, rings on the strap
# The channel of such a device sits 0.155 um below the cell's centre.
set ybar 0.5
set wf 10
set yc [expr {$ybar + 0.655 + $wf / 2.0}]
set xg 18.3
set xv 44.4
place xmfg sky130_fd_pr__nfet_g5v0d10v5 $xg [expr {$yc + 0.155}] w $wf l 0.5 nf 40 botc 0 viagb 100
place xmfv sky130_fd_pr__nfet_g5v0d10v5 $xv [expr {$yc + 0.155}] w $wf l 0.5 nf 20 botc 0 viagb 100

proc strip {x nf k} {
    expr {$x - $nf * 0.395 + $k * 0.79}
}

set ysource {2.5 3.3 4.1}
set ydrain {8.1 8.9 9.7}
set ygate [expr {$yc + $wf / 2.0 + 0.275}]

# grail on the even strips of xmfg, footg on the odd ones
for {set k 0} {$k <= 40} {incr k} {
    set x [strip $xg 40 $k]
    foreach y [expr {$k % 2 ? $ydrain : $ysource}] {
        via1 $x $y
    }
}
rect metal2 [expr {[strip $xg 40 0] - 0.2}] 2.0 [expr {[strip $xg 40 40] + 0.2}] 4.6
rect metal2 2.2 7.6 [expr {[strip $xg 40 39] + 0.2}] 10.2

# xmfv sources straight down to the ring, drains on footv
for {set k 0} {$k <= 20} {incr k} {
    set x [strip $xv 20 $k]
    if {$k % 2} {
        foreach y $ydrain {
            via1 $x $y
        }
    } else {
        vwire metal1 $x $ybar [expr {$yc - $wf / 2.0 + 0.1}] 0.23
    }
}
rect metal2 [expr {[strip $xv 20 1] - 0.2}] 7.6 [expr {[strip $xv 20 19] + 0.2}] 10.2

# ena along both gate rows to the left edge
rect metal1 0 [expr {$ygate - 0.115}] [expr {[strip $xv 20 20] - 0.165}] [expr {$ygate + 0.115}]
pin ENA metal1 0 [expr {$ygate - 0.2}] 1.4 [expr {$ygate + 0.2}]

# resistor row
# Units lie across the block, bottom to top: dummy, xr1b, xr3a, xr2, xr3b, xr1a, dummy.
# Neighbouring rings abut, and only every other unit has contacts on its long sides,
# so that no two rows of tap contacts touch.
set xr 24.95
set y0 15.455
set pitch 4.15
set k 0
foreach {name l} {
    xrdummy1 43
    xr1b 43
    xr3a 43
    xr2 42.94
    xr3b 42.88
    xr1a 43
    xrdummy2 43
} {
    set row($k) [expr {$y0 + $k * $pitch}]
    set sides [expr {$k % 2 ? 0 : 1}]
    place $name sky130_fd_pr__res_high_po_2p85 $xr $row($k) -orient 90 w 2.85 l $l glc $sides grc $sides
    incr k
}

# head columns: inner, middle and outer via positions at each end
foreach {side sign} {left -1 right 1} {
    set inner($side) [expr {$xr + $sign * 21.7}]
    set middle($side) [expr {$xr + $sign * 22.45}]
    set outer($side) [expr {$xr + $sign * 23.2}]
}

# dummies tied to their rings
foreach k {0 6} {
    foreach sign {-1 1} {
        set xtap [expr {$xr + $sign * 24.145}]
        mcon $xtap $row($k)
        rect metal1 [expr {$xr + $sign * 23.4}] [expr {$row($k) - 0.25}] $xtap [expr {$row($k) + 0.25}]
    }
}

# rg1 and rg3 on the left
foreach k {1 5} {
    via1 $outer(left) $row($k)
}
vwire metal2 $outer(left) $row(1) $row(5) 0.3
foreach k {2 4} {
    via1 $inner(left) $row($k)
}
vwire metal2 $inner(left) $row(2) $row(4) 0.3

# footg down to the drains of xmfg
stack $middle(left) $row(3)
vwire metal3 $middle(left) 8.9 $row(3) 0.3
via2 $middle(left) 8.9

# midg ends on the right
foreach k {1 2 3} {
    via1 $inner(right) $row($k)
}
vwire metal2 $inner(right) $row(1) $row(3) 0.3

# footv down to the drains of xmfv
stack $outer(right) $row(4)
vwire metal3 $outer(right) 8.9 $row(4) 0.3
via2 $outer(right) 8.9

# rail end over the top dummy to the rail riser
via1 $outer(right) $row(5)
vwire metal2 $outer(right) $row(5) $row(6) 0.3
hwire metal2 $row(6) 1.0 $outer(right) 0.4
via2 1.0 $row(6)

# trim capacitor beside the row, bottom plate down to the strap
set xtrim 56.88
set ytrim $row(2)
place xc3 sky130_fd_pr__cap_mim_m3_1 $xtrim $ytrim w 11.1 l 11.1
rect metal3 54.0 0 56.0 [expr {$ytrim - 5.0}]
foreach x {54.5 55.5} {
    via2 $x 0.5
}
via1 $inner(right) $row(0)
hwire metal2 $row(0) $inner(right) 55.2 0.4
via2 55.0 $row(0)

# midg across the row to the spine and to the trim's top plate
# The via to the top plate keeps 1.34 um from the plate (capm.2b_a).
set xspine 26.21
set xtop 48.95
hwire metal2 $row(2) $xspine $xtop 0.4
via2 $xspine $row(2)
via2 $xtop $row(2)
via3 $xtop $row(2)
hwire metal4 $row(2) [expr {$xtop - 0.25}] [expr {$xtrim - 5.9}] 0.6

# capacitor block: two columns of three, the left column turned so that both
# bottom-plate contact strips lie outside
set cx1 14.6
set cx2 41.6
set cy1 55.8
set cy2 81.8
set cy3 107.8
place xc2a sky130_fd_pr__cap_mim_m3_1 $cx1 $cy1 -orient h w 24 l 24
place xc2b sky130_fd_pr__cap_mim_m3_1 $cx2 $cy1 w 24 l 24
place xc2c sky130_fd_pr__cap_mim_m3_1 $cx1 $cy2 -orient h w 24 l 24
place xc2d sky130_fd_pr__cap_mim_m3_1 $cx2 $cy2 w 24 l 24
place xc1a sky130_fd_pr__cap_mim_m3_1 $cx1 $cy3 -orient h w 24 l 24
place xc1b sky130_fd_pr__cap_mim_m3_1 $cx2 $cy3 w 24 l 24
set xgap [expr {($cx1 + $cx2) / 2.0}]

# grail: the four bottom plates joined, out to the right edge and down to xmfg
rect metal3 [expr {$cx1 - 12.93}] [expr {$cy1 - 12.2}] [expr {$cx2 + 12.93}] [expr {$cy2 + 12.2}]
rect metal3 [expr {$cx2 + 12.9}] [expr {$cy1 - 1.5}] $width [expr {$cy1 + 1.5}]
pin GRAIL metal3 [expr {$width - 0.5}] [expr {$cy1 - 1.5}] $width [expr {$cy1 + 1.5}]
rect metal3 12.0 2.0 14.0 [expr {$cy1 - 12.0}]
foreach x {12.4 13.0 13.6} {
    foreach y $ysource {
        via2 $x $y
    }
}

# midg spine from the bottom edge, then up between the columns on metal 4 to the
# top plates of the grail capacitors and the bottom plates of the rail capacitors
set yjog 42.0
rect metal3 [expr {$xspine - 0.15}] 0 [expr {$xspine + 0.15}] $yjog
pin MIDG metal3 [expr {$xspine - 0.15}] 0 [expr {$xspine + 0.15}] 0.5
via3 $xspine $yjog
hwire metal4 $yjog $xspine $xgap 0.5
vwire metal4 $xgap [expr {$yjog - 0.25}] [expr {$cy3 - 3.5}] 0.8
foreach cy [list $cy1 $cy2] {
    rect metal4 [expr {$xgap - 1.2}] [expr {$cy - 11.0}] [expr {$xgap + 1.2}] [expr {$cy + 11.0}]
}
rect metal3 [expr {$cx1 + 12.8}] [expr {$cy3 - 12.2}] [expr {$cx2 - 12.8}] [expr {$cy3 - 1.0}]
foreach dy {-8.0 -6.0 -4.0} {
    via3 $xgap [expr {$cy3 + $dy}]
}

# rail: riser up the left edge, over the top to the rail capacitors
rect metal3 0.805 0 1.205 121.4
pin RAIL metal3 0.805 0 1.205 0.5
set ytop 121.4
via3 1.0 $ytop
hwire metal4 $ytop 0.75 21.0 0.6
rect metal4 20.0 [expr {$cy3 + 11.2}] 21.0 [expr {$ytop + 0.3}]
rect metal4 [expr {$xgap - 1.2}] [expr {$cy3 + 6.0}] [expr {$xgap + 1.2}] [expr {$cy3 + 8.0}]

finish watrail_gdivider

} message]} {
    puts stderr $message
}
quit -noprompt

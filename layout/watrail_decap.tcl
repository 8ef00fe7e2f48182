if {[catch {

source [file join [file dirname [info script]] common.tcl]
start watrail_decap

# six 7-finger devices, 20 um squares, in two columns and three rows
set fingers 7
set side 20.0
set pitch [expr {$side + 0.29}]
set half [expr {($fingers * $side + ($fingers + 1) * 0.29) / 2.0}]
set columns {77.0 222.0}
set rows {15.0 39.0 63.0}
set width 299.0
set height 78.0
set gate [expr {$side / 2.0 + 0.275}]
set ring [expr {$half + 0.525}]

set k 0
foreach y $rows {
    foreach x $columns {
        place mc$k sky130_fd_pr__nfet_g5v0d10v5 $x $y w $side l $side nf $fingers
        incr k

        # source and drain strips on vssa
        for {set i 0} {$i <= $fingers} {incr i} {
            via1 [expr {$x - $half + 0.145 + $i * $pitch}] $y
        }

        # ring taps
        foreach side_x [list [expr {$x - $ring}] [expr {$x + $ring}]] {
            foreach dy {-6 -3 0 3 6} {
                mcon $side_x [expr {$y + $dy}]
            }
            rect metal1 [expr {$side_x - 0.145}] [expr {$y - 6.145}] [expr {$side_x + 0.145}] [expr {$y + 6.145}]
            via1 $side_x $y
        }

        # gate bars on vdda, above and below
        foreach dy [list $gate -$gate] {
            for {set i 0} {$i < $fingers} {incr i} {
                via1 [expr {$x - $half + 0.29 + $side / 2.0 + $i * $pitch}] [expr {$y + $dy}]
            }
        }
    }
}

# vssa and vdda straps down both sides and across the rows
foreach y $rows {
    rect metal2 1.0 [expr {$y - 0.3}] [expr {$width - 1.0}] [expr {$y + 0.3}]
    foreach x {1.5 297.5} {
        via2 $x $y
    }
    foreach dy [list $gate -$gate] {
        set yg [expr {$y + $dy}]
        rect metal2 3.0 [expr {$yg - 0.2}] [expr {$width - 3.0}] [expr {$yg + 0.2}]
        via2 3.5 $yg
        via2 [expr {$width - 3.5}] $yg
    }
}
vwire metal3 1.5 0 [expr {$height - 2.0}] 1.0
vwire metal3 297.5 0 [expr {$height - 2.0}] 1.0
vwire metal3 3.5 2.0 $height 1.0
vwire metal3 [expr {$width - 3.5}] 2.0 $height 1.0

# ports along the bottom and top edges
rect metal3 0 0 $width 1.0
rect metal3 0 [expr {$height - 1.0}] $width $height
pin VSSA metal3 0 0 $width 1.0
pin VDDA metal3 0 [expr {$height - 1.0}] $width $height

finish watrail_decap

} message]} {
    puts stderr $message
}
quit -noprompt

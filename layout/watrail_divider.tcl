if {[catch {

source [file join [file dirname [info script]] common.tcl]
start watrail_divider

# an nmos whose gate contacts are above the channel only, placed by the centre
# line of its bottom ring bar
proc device {name x ybar w l nf args} {
    global dev
    place $name sky130_fd_pr__nfet_g5v0d10v5 $x [expr {$ybar + 0.81 + $w / 2.0}] \
        w $w l $l nf $nf topc 1 botc 0 {*}$args
    set dev($name) [list $x [expr {$ybar + 0.655 + $w / 2.0}] $w $l $nf]
}

proc strip {name k} {
    global dev
    lassign $dev($name) x y w l nf
    expr {$x - ($nf * $l + ($nf - 1) * 0.29) / 2.0 - 0.145 + $k * ($l + 0.29)}
}

proc gate {name k} {
    global dev
    lassign $dev($name) x y w l nf
    expr {$x - ($nf * $l + ($nf - 1) * 0.29) / 2.0 + $l / 2.0 + $k * ($l + 0.29)}
}

proc channel {name} {
    global dev
    lindex $dev($name) 1
}

proc bottom {name} {
    global dev
    lassign $dev($name) x y w
    expr {$y - $w / 2.0}
}

proc pad {name} {
    global dev
    lassign $dev($name) x y w
    expr {$y + $w / 2.0 + 0.275}
}

proc topbar {name} {
    global dev
    lassign $dev($name) x y w
    expr {$y + $w / 2.0 + 0.965}
}

set width 58.0

# vssa strap
rect metal1 0 0 $width 1.0
pin VSSA metal2 0 0 $width 1.0
for {set x 1.0} {$x < $width} {set x [expr {$x + 2.0}]} {
    via1 $x 0.5
}

# footswitch, sources down to the strap, drains on a wide foot bar
set ybar 1.9
device xmf 17.2 $ybar 10 0.5 40 viagb 100
set yfoot [channel xmf]
for {set k 0} {$k <= 40} {incr k 2} {
    vwire metal1 [strip xmf $k] 0.5 [expr {[bottom xmf] + 0.1}] 0.23
}
for {set k 1} {$k < 40} {incr k 2} {
    foreach dy {-0.6 0 0.6} {
        via1 [strip xmf $k] [expr {$yfoot + $dy}]
    }
}
rect metal2 0 [expr {$yfoot - 0.9}] [expr {[strip xmf 39] + 0.16}] [expr {$yfoot + 0.9}]
pin FOOT metal2 0 [expr {$yfoot - 0.9}] 0.5 [expr {$yfoot + 0.9}]

# ena gate strap out to the left edge
set yena [pad xmf]
rect metal1 0 [expr {$yena - 0.115}] [expr {[gate xmf 39] + 0.23}] [expr {$yena + 0.115}]
pin ENA metal1 0 [expr {$yena - 0.115}] 0.5 [expr {$yena + 0.115}]

# keepers stacked right of the footswitch, both gates on rail
# Neighbouring hv nmos rings cannot share a bar (see the bias layout), so the
# upper ring stands clear and is tied to the lower one by li.
set xk 45.94
device xmk2 $xk $ybar 0.42 20 1 viagb 100
device xmk1 $xk [expr {[topbar xmk2] + 1.3}] 0.42 20 1
vwire metal1 [strip xmk2 0] 0.5 [expr {[bottom xmk2] + 0.1}] 0.23
vwire locali 40.0 [topbar xmk2] [expr {[topbar xmk2] + 1.3}] 0.5
foreach name {xmk1 xmk2} {
    via1 [strip $name 1] [channel $name]
}
vwire metal2 [strip xmk2 1] [channel xmk2] [channel xmk1] 0.3

# ena from the footswitch strap down to the upper keeper
set xena [strip xmk1 0]
via1 [gate xmf 39] $yena
via1 $xena [channel xmk1]
hwire metal2 $yena [gate xmf 39] [expr {$xena + 0.15}] 0.3
vwire metal2 $xena [channel xmk1] [expr {$yena + 0.15}] 0.3

# resistor row: dummy, R1, R1, R2, R1, R1, R2, R1, R1, dummy
# Neighbouring units share the side bars of their rings. R1 strings run
# 1-2-4 and 8-7-5 from rail at the bottom to mid at the top, and R2 units
# carry mid at the top and foot at the bottom.
set yr 39.31
set pitch 3.98
set xr0 3.8
set units {xrd1 xr1a xr1b xr2a xr1c xr1f xr2b xr1e xr1d xrd2}
foreach name $units k {0 1 2 3 4 5 6 7 8 9} {
    set length [expr {[string match xr2* $name] ? 42.88 : 43}]
    set xu($k) [expr {$xr0 + $k * $pitch}]
    place $name sky130_fd_pr__res_high_po_2p85 $xu($k) $yr w 2.85 l $length
}
set head 22.5
set ylow [expr {$yr - $head}]
set yhigh [expr {$yr + $head}]

# dummy heads tied to the ring
foreach k {0 9} {
    rect locali [expr {$xu($k) - 0.5}] [expr {$yr + 23.5}] [expr {$xu($k) + 0.5}] [expr {$yr + 24.15}]
    rect locali [expr {$xu($k) - 0.5}] [expr {$yr - 24.15}] [expr {$xu($k) + 0.5}] [expr {$yr - 23.5}]
}

# ring to the footswitch ring
vwire locali 8.0 [topbar xmf] [expr {$yr - 24.1}] 0.5

# top heads on metal1
foreach {first last} {1 2 3 6 7 8} {
    rect metal1 [expr {$xu($first) - 1.4}] [expr {$yhigh - 0.9}] [expr {$xu($last) + 1.4}] [expr {$yhigh + 0.9}]
}

# bottom heads on three metal2 tracks
set track(rail) [expr {$ylow + 0.7}]
set track(jump) $ylow
set track(foot) [expr {$ylow - 0.7}]
foreach {net first last} {rail 1 8 jump 2 4 jump 5 7 foot 3 6} {
    via1 $xu($first) $track($net)
    via1 $xu($last) $track($net)
    hwire metal2 $track($net) $xu($first) $xu($last)
}
set xfoot [expr {($xu(4) + $xu(5)) / 2.0}]
vwire metal2 $xfoot [expr {$yfoot + 0.9}] [expr {$track(foot) + 0.2}] 0.6

# rail: bottom track to the riser and down to the keeper gates
set xrail 1.005
set xgate 46.0
hwire metal2 $track(rail) [expr {$xrail - 0.2}] [expr {$xgate + 0.2}]
via2 $xrail $track(rail)
foreach name {xmk1 xmk2} {
    via1 $xgate [pad $name]
}
vwire metal2 $xgate [pad xmk2] $track(rail) 0.4

# capacitor block: C1 in the bottom row, C2 in the two rows above
# The left column is mirrored so that every plate contact strip lies outside
# and the top plates face the gap, where mid rises between the columns.
set xleft 13.5
set xright 42.36
set row0 78.0
set rowpitch 25.6
set row1 [expr {$row0 + $rowpitch}]
set row2 [expr {$row1 + $rowpitch}]
foreach {name x y orient} [list \
    xc1a $xleft $row0 h xc1b $xright $row0 {} \
    xc2a $xleft $row1 h xc2b $xright $row1 {} \
    xc2c $xleft $row2 h xc2d $xright $row2 {}] {
    if {$orient eq ""} {
        place $name sky130_fd_pr__cap_mim_m3_1 $x $y w 24 l 24
    } else {
        place $name sky130_fd_pr__cap_mim_m3_1 $x $y -orient $orient w 24 l 24
    }
}
set gapleft [expr {$xleft + 12.93}]
set gapright [expr {$xright - 12.93}]
set xgap [expr {($gapleft + $gapright) / 2.0}]

# mid: riser from the bottom edge, top heads, C1 bottom plates, C2 top plates
set xmid 26.21
rect metal3 [expr {$xmid - 0.15}] 0 [expr {$xmid + 0.15}] [expr {$row0 - 11.0}]
pin MID metal3 [expr {$xmid - 0.15}] 0 [expr {$xmid + 0.15}] 0.5
stack $xmid $yhigh
rect metal3 $gapleft [expr {$row0 - 12.2}] $gapright [expr {$row0 + 12.2}]
via3 $xgap $row0
vwire metal4 $xgap [expr {$row0 - 0.25}] [expr {$row2 + 4.0}] 1.0
foreach y [list $row1 $row2] {
    rect metal4 [expr {$xleft + 12.4}] [expr {$y - 4.0}] [expr {$xright - 12.4}] [expr {$y + 4.0}]
}

# rail: riser from the bottom edge up to a metal4 bar under the C1 top plates
set yrailbar 64.5
rect metal3 [expr {$xrail - 0.2}] 0 [expr {$xrail + 0.2}] [expr {$yrailbar + 0.25}]
pin RAIL metal3 [expr {$xrail - 0.2}] 0 [expr {$xrail + 0.2}] 0.5
via3 $xrail $yrailbar
hwire metal4 $yrailbar [expr {$xrail - 0.25}] [expr {$xright - 7.4}] 0.8
foreach x [list [expr {$xleft + 7.8}] [expr {$xright - 7.8}]] {
    vwire metal4 $x $yrailbar [expr {$row0 - 11.0}] 1.0
}

# vssa: right riser to the C2 and trim bottom plates, and across the gap
set xvss 56.75
vwire metal3 $xvss 0.25 [expr {$row2 + 12.2}] 1.5
foreach x [list [expr {$xvss - 0.5}] [expr {$xvss + 0.5}]] {
    via2 $x 0.5
}
foreach y [list $row1 $row2] {
    rect metal3 [expr {$xright + 12.9}] [expr {$y - 12.2}] $xvss [expr {$y + 12.2}]
    rect metal3 [expr {$gapleft - 0.1}] [expr {$y + 8.0}] [expr {$gapright + 0.1}] [expr {$y + 12.2}]
}

# trim beside the resistor row, mid brought across on metal3
set xtrim 50.02
set ytrim 40.0
place xc2t sky130_fd_pr__cap_mim_m3_1 $xtrim $ytrim w 10.1 l 10.1
rect metal3 [expr {$xtrim + 5.9}] [expr {$ytrim - 5.25}] $xvss [expr {$ytrim + 5.25}]
set xvia [expr {$xtrim - 7.5}]
hwire metal3 $ytrim $xmid [expr {$xvia + 0.25}] 0.5
via3 $xvia $ytrim
hwire metal4 $ytrim [expr {$xvia - 0.25}] [expr {$xtrim - 5.0}] 0.6

finish watrail_divider

} message]} {
    puts stderr $message
}
quit -noprompt

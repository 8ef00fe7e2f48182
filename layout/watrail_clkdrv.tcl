if {[catch {

source [file join [file dirname [info script]] common.tcl]
start watrail_clkdrv

# one generated device with its channel's lower edge at bottom, and its gate
# contacts above the channel (side 1) or below it (side -1)
proc device {name kind x bottom w l nf side args} {
    global dev
    array set cells {n5 nfet_g5v0d10v5 p5 pfet_g5v0d10v5 n18 nfet_01v8 p18 pfet_01v8}
    set shift [expr {[string index $kind 0] eq "n" ? 0.155 : 0.18}]
    set yc [expr {$bottom + $w / 2.0}]
    if {$side > 0} {
        set y [expr {$yc + $shift}]
        set contacts {topc 1 botc 0}
    } else {
        set y [expr {$yc - $shift}]
        set contacts {topc 0 botc 1}
    }
    place $name sky130_fd_pr__$cells($kind) $x $y w $w l $l nf $nf {*}$contacts {*}$args
    set dev($name) [list $kind $x $yc $w $l $nf $side]
}

proc core {name} {
    global dev
    lassign $dev($name) kind x yc w l nf
    expr {$nf * $l + ($nf - 1) * 0.29}
}

proc strip {name k} {
    global dev
    lassign $dev($name) kind x yc w l nf
    expr {$x - [core $name] / 2.0 - 0.145 + $k * ($l + 0.29)}
}

proc gate {name k} {
    global dev
    lassign $dev($name) kind x yc w l nf
    expr {$x - [core $name] / 2.0 + $l / 2.0 + $k * ($l + 0.29)}
}

proc top {name} {
    global dev
    lassign $dev($name) kind x yc w
    expr {$yc + $w / 2.0}
}

proc bottom {name} {
    global dev
    lassign $dev($name) kind x yc w
    expr {$yc - $w / 2.0}
}

# centre line of the gate contacts
proc pad {name} {
    global dev
    lassign $dev($name) kind x yc w l nf side
    set gap [expr {[string index $kind 0] eq "n" ? 0.275 : 0.32}]
    expr {$side > 0 ? [top $name] + $gap : [bottom $name] - $gap}
}

# centre line of the ring bar above (1) or below (-1) the channel
proc ring {name toward} {
    global dev
    lassign $dev($name) kind x yc w l nf side
    set thick [expr {[string index $kind 1] eq "5"}]
    if {$toward != $side} {
        set gap [expr {$thick ? 0.655 : 0.475}]
    } elseif {[string index $kind 0] eq "n"} {
        set gap [expr {$thick ? 0.965 : 0.785}]
    } else {
        set gap [expr {$thick ? 1.01 : 0.835}]
    }
    expr {$toward > 0 ? [top $name] + $gap : [bottom $name] - $gap}
}

# first metal over every gate contact, stretched to x1 and x2 where asked
proc strap {name {x1 {}} {x2 {}}} {
    global dev
    lassign $dev($name) kind x yc w l nf
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set left [expr {[gate $name 0] - $half}]
    set right [expr {[gate $name [expr {$nf - 1}]] + $half}]
    if {$x1 ne {}} {set left [expr {min($left, $x1)}]}
    if {$x2 ne {}} {set right [expr {max($right, $x2)}]}
    set y [pad $name]
    rect metal1 $left [expr {$y - 0.115}] $right [expr {$y + 0.115}]
}

# strips run out of the channel, away from the gate contacts, to a rail
proc tie {name strips y {width 0.3}} {
    foreach k $strips {
        set x [strip $name $k]
        if {$y < [bottom $name]} {
            vwire metal1 $x $y [expr {[bottom $name] + 0.1}] $width
        } else {
            vwire metal1 $x [expr {[top $name] - 0.1}] $y $width
        }
    }
}

proc vias {x y1 y2} {
    for {set y [expr {$y1 + 0.13}]} {$y <= $y2 - 0.13 + 1e-6} {set y [expr {$y + 0.5}]} {
        via1 $x $y
    }
}

proc cuts {x y1 y2} {
    for {set y [expr {$y1 + 0.14}]} {$y <= $y2 - 0.14 + 1e-6} {set y [expr {$y + 0.5}]} {
        via2 $x $y
    }
}

# second metal (and third, with upper 1) across the strips of one net
proc bar {name strips y1 y2 {upper 0} {x1 {}} {x2 {}}} {
    set xs {}
    foreach k $strips {
        set x [strip $name $k]
        vias $x $y1 $y2
        if {$upper} {cuts $x $y1 $y2}
        lappend xs $x
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.185}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.185}]
    if {$x1 ne {}} {set left [expr {min($left, $x1)}]}
    if {$x2 ne {}} {set right [expr {max($right, $x2)}]}
    rect metal2 $left $y1 $right $y2
    if {$upper} {rect metal3 $left $y1 $right $y2}
}

# height of a drain's via stack, near the channel edge facing the tracks
proc foot {name} {
    global dev
    lassign $dev($name) kind x yc w
    expr {[bottom $name] + min($w, 0.8) / 2.0}
}

proc hline {y x1 x2} {
    hwire metal2 $y $x1 $x2 0.4
}

proc riser {x y1 y2 {width 0.3}} {
    vwire metal3 $x $y1 $y2 $width
}

# gate contacts of an nmos and the pmos over or under it
proc link {lower upper x {width 0.3}} {
    vwire metal1 $x [pad $lower] [pad $upper] $width
}

set width 80.0
set height 83.0
set xc 40.0

set yn1 4.155
set yp1 16.35
set yp2 31.5
set yn2 45.08
set yn3 57.0
set yp3 69.5

# rails
# VSSA along the bottom edge and VDDA across the middle are the ports. A second
# VSSA strap lies under the top tier and short VDDA and VDDD rails along the
# top edge, and third metal joins them to the ports at both sides.
proc rail {y1 y2 x1 x2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.5} {set x [expr {$x + 1.2}]} {
        for {set y [expr {$y1 + 0.4}]} {$y < $y2 - 0.3} {set y [expr {$y + 0.6}]} {
            via1 $x $y
        }
    }
}

proc field {x1 x2 y1 y2} {
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.6}]} {
        for {set y [expr {$y1 + 0.3}]} {$y < $y2 - 0.2} {set y [expr {$y + 0.6}]} {
            via2 $x $y
        }
    }
}

rail 0 3.0 0 $width
pin VSSA metal2 0 0 $width 3.0
rail 27.0 30.0 0 $width
pin VDDA metal2 0 27.0 $width 30.0
rail 54.0 56.0 0 $width
rail 81.0 $height 0 35.2
rail 81.0 $height 35.9 52.1
rail 81.0 $height 52.8 $width
pin VDDD metal1 35.9 81.0 52.1 $height

foreach {x1 x2} {0.3 1.5 78.4 79.6} {
    rect metal3 $x1 0.3 $x2 55.7
    field $x1 $x2 0.3 2.7
    field $x1 $x2 54.3 55.7
}
foreach {x1 x2} {2.0 3.2 76.7 77.9} {
    rect metal3 $x1 27.3 $x2 82.7
    field $x1 $x2 27.3 29.7
    field $x1 $x2 81.3 82.7
}

# output stage
# PHI, PHIB and the output stages' straps carry the edge currents, 16.4 mA
# peak at ff_hot and under 0.4 mA rms in the driver bench. The drain straps
# (2.5 um of metals 2 and 3), the 3 um PHI and PHIB pins and the 3 um VSSA and
# VDDA strips carry that peak within the kit's average limits.
device xm29 n5 34.935 $yn1 8.4 0.5 10 1 viagb 100
device xm35 n5 19.175 $yn1 7.5 0.5 2 1 viagb 100
device xm31 n5 43.485 $yn1 8.21 0.5 6 1 viagb 100
device xm33 n5 60.825 $yn1 7.5 0.5 2 1 viagb 100
device xm30 p5 30.985 $yp1 9.43 0.5 20 -1 viagt 100
device xm36 p5 19.175 $yp1 9.44 0.5 4 -1 viagt 100
device xm32 p5 47.435 $yp1 9.42 0.5 16 -1 viagt 100
device xm34 p5 60.825 $yp1 9.44 0.5 4 -1 viagt 100

tie xm29 {0 2 4 6 8 10} 1.5 0.4
tie xm35 {0 2} 1.5 0.4
tie xm31 {0 2 4 6} 1.5 0.4
tie xm33 {0 2} 1.5 0.4
tie xm30 {0 2 4 6 8 10 12 14 16 18 20} 28.5 0.4
tie xm36 {0 2 4} 28.5 0.4
tie xm32 {0 2 4 6 8 10 12 14 16} 28.5 0.4
tie xm34 {0 2 4} 28.5 0.4

set phi [expr {$xc - 2.0}]
set phib [expr {$xc + 2.0}]
bar xm29 {1 3 5 7 9} 6.4 8.9 1 {} [expr {$phi + 1.5}]
bar xm35 {1} 6.4 8.9 1 {} [expr {$phi + 1.5}]
bar xm31 {1 3 5} 6.4 8.9 1 [expr {$phib - 1.5}]
bar xm33 {1} 6.4 8.9 1 [expr {$phib - 1.5}]
bar xm30 {1 3 5 7 9 11 13 15 17 19} 19.5 22.0 1 {} [expr {$phi + 1.5}]
bar xm36 {1 3} 19.5 22.0 0 {} [expr {$phi + 1.5}]
bar xm32 {1 3 5 7 9 11 13 15} 19.5 22.0 1 [expr {$phib - 1.5}]
bar xm34 {1 3} 19.5 22.0 0 [expr {$phib - 1.5}]
rect metal3 [expr {$phi - 1.5}] 0 [expr {$phi + 1.5}] 22.0
rect metal3 [expr {$phib - 1.5}] 0 [expr {$phib + 1.5}] 22.0
pin PHI metal3 [expr {$phi - 1.5}] 0 [expr {$phi + 1.5}] 1.0
pin PHIB metal3 [expr {$phib - 1.5}] 0 [expr {$phib + 1.5}] 1.0

# one well under each row of thick-oxide pmos
rect nwell 16.45 14.84 63.55 26.95

# driver gates, ckp and ckn landing beside the pmos
set xckp 21.92
set xckn [expr {$width - $xckp}]
strap xm29
strap xm31
strap xm35
strap xm33
strap xm30 [expr {$xckp - 0.16}]
strap xm32 {} [expr {$xckn + 0.16}]
strap xm36
strap xm34
link xm29 xm30 36.0
link xm31 xm32 44.0
link xm35 xm36 19.175
link xm33 xm34 60.825
foreach x [list $xckp $xckn] {
    stack $x [pad xm30]
}

# alignment pair gates cross over between the pads
hline 14.0 [expr {$phib - 1.0}] 19.175
via2 [expr {$phib - 1.0}] 14.0
via1 19.175 14.0
hline 14.8 [expr {$phi + 1.0}] 60.825
via2 [expr {$phi + 1.0}] 14.8
via1 60.825 14.8

# split and branches
device xm20 p5 $xc $yp2 8.46 0.5 12 1 viagb 100
device xm22 p5 27.4 $yp2 9.78 0.5 8 1 viagb 100
device xm24 p5 52.6 $yp2 8.70 0.5 14 1 viagb 100
device xm28 p5 19.14 $yp2 9.25 0.5 1 1 viagb 100
device xm26 p5 60.86 $yp2 9.25 0.5 1 1 viagb 100
device xm19 n5 $xc $yn2 6.75 0.5 6 -1 viagt 100
device xm21 n5 27.4 $yn2 8.0 0.5 4 -1 viagt 100
device xm23 n5 52.6 $yn2 8.25 0.5 4 -1 viagt 100
device xm27 n5 19.14 $yn2 3.77 0.5 1 -1 viagt 100
device xm25 n5 60.86 $yn2 3.77 0.5 1 -1 viagt 100

tie xm20 {0 2 4 6 8 10 12} 28.5
tie xm24 {0 2 4 6 8 10 12 14} 28.5
tie xm28 {0} 28.5
tie xm26 {1} 28.5
tie xm19 {0 2 4 6} 55.0
tie xm23 {0 2 4} 55.0
tie xm27 {0} 55.0
tie xm25 {1} 55.0

# the pass gate's rings carry no source, so they are tied on their own
vwire metal1 27.4 28.5 [ring xm22 -1] 0.3
vwire metal1 27.4 [ring xm21 1] 55.0 0.3

rect nwell 17.6 30.35 62.4 42.79

# ck2, ckp and ckn bars
bar xm20 {1 3 5 7 9 11} 36.2 37.2
bar xm19 {1 3 5} 47.4 48.4
bar xm28 {1} 33.6 34.6 0 {} [strip xm22 0]
bar xm22 {0 2 4 6 8} 33.6 34.6
bar xm24 {1 3 5 7 9 11 13} 33.6 34.6 0 {} [strip xm26 0]
bar xm26 {0} 33.6 34.6
bar xm27 {1} 45.6 46.6 0 {} [strip xm21 0]
bar xm21 {0 2 4} 45.6 46.6
bar xm23 {1 3} 45.6 46.6 0 {} [strip xm25 0]
bar xm25 {0} 45.6 46.6
bar xm21 {1 3} 47.4 48.4 0 {} [strip xm19 1]
bar xm22 {1 3 5 7} 36.2 37.2 0 {} [strip xm20 1]

rect metal3 [expr {$xc - 0.5}] 36.0 [expr {$xc + 0.5}] 48.6
cuts [expr {$xc - 0.2}] 36.2 37.2
cuts [expr {$xc + 0.2}] 36.2 37.2
cuts [expr {$xc - 0.2}] 47.4 48.4
cuts [expr {$xc + 0.2}] 47.4 48.4

# ckp down to the phi driver, ckn mirrored to the phib driver
foreach {x xland} [list 27.4 $xckp 52.6 $xckn] {
    riser $x 28.25 46.6 0.5
    cuts $x 33.6 34.6
    cuts $x 45.6 46.6
    hwire metal3 28.5 [expr {$x + ($x < $xc ? 0.25 : -0.25)}] [expr {$xland + ($x < $xc ? -0.25 : 0.25)}] 0.5
    riser $xland [pad xm30] 28.75 0.5
}

# branch gates and the cross-coupled pair
strap xm19
strap xm20
strap xm23
strap xm24
strap xm27
strap xm28
strap xm25
strap xm26
strap xm21 {} 31.15
strap xm22
link xm20 xm19 42.0
link xm24 xm23 53.6
link xm28 xm27 19.14
link xm26 xm25 60.86

# pass gate held on: nmos gate to the pmos ring, pmos gate to the nmos ring
vwire metal1 31.0 [ring xm22 1] [pad xm21] 0.3
mcon 31.0 [ring xm22 1]
vwire metal1 25.3 [pad xm22] [ring xm21 -1] 0.3
mcon 25.3 [ring xm21 -1]

hline 42.9 $xc 53.6
via2 $xc 42.9
via1 53.6 42.9
hline 43.6 27.4 60.86
via2 27.4 43.6
via1 60.86 43.6
hline 44.3 52.6 19.14
via2 52.6 44.3
via1 19.14 44.3

# top tier: logic, shifters and input buffers
# The 1.8 V devices sit between the enable and clock groups in a well of their
# own on VDDD, 2.8 um from the thick-oxide devices on either side.
foreach {name kind x w l nf} {
    xm54 n5 9.0 8 0.5 2
    xm52 n5 14.095 5 0.5 1
    xm50 n5 17.22 1.5 0.5 1
    xm48 n5 20.35 0.5 0.5 1
    xm45 n5 23.72 0.42 1 1
    xm41 n5 28.09 2 0.5 1
    xm42 n5 32.71 2 0.5 1
    xm39 n18 37.8 0.42 0.15 1
    xm37 n18 40.35 0.42 0.15 1
    xm1 n18 42.8 0.42 0.15 1
    xm4 n18 45.3 0.84 0.15 1
    xm3 n18 47.8 0.84 0.15 1
    xm7 n18 50.25 0.84 0.15 1
    xm9 n5 55.35 2 0.5 1
    xm13 n5 58.72 0.42 1 1
    xm14 n5 64.34 0.42 1 1
    xm10 n5 67.71 2 0.5 1
    xm15 n5 70.83 1.3 0.5 1
    xm17 n5 73.955 6.75 0.5 1
} {
    device $name $kind $x $yn3 $w $l $nf 1 viagb 100
}
foreach {name kind x w l nf} {
    xm55 p5 9.0 10 0.5 4
    xm53 p5 13.7 6 0.5 2
    xm51 p5 17.22 4 0.5 1
    xm49 p5 20.35 1.5 0.5 1
    xm44 p5 24.22 0.42 2 1
    xm43 p5 28.84 0.42 2 1
    xm40 p18 37.85 1.4 0.25 1
    xm38 p18 40.35 0.84 0.15 1
    xm2 p18 42.8 0.84 0.15 1
    xm5 p18 45.3 5.6 0.25 1
    xm6 p18 47.8 3.36 0.15 1
    xm8 p18 50.25 1.68 0.15 1
    xm11 p5 59.22 0.42 2 1
    xm12 p5 63.84 0.42 2 1
    xm16 p5 70.83 3.25 0.5 1
    xm18 p5 74.35 8.5 0.5 2
} {
    device $name $kind $x $yp3 $w $l $nf -1 viagt 100
}

rect nwell 6.275 67.98 31.13 80.66
rect nwell 56.93 67.98 76.285 80.66
rect nwell 36.745 68.4 51.305 75.84

foreach {name strips} {
    xm54 {0 2} xm52 1 xm50 1 xm48 1 xm45 1 xm41 1 xm42 1
    xm9 0 xm13 1 xm14 0 xm10 1 xm15 0 xm17 0
} {
    tie $name $strips 55.5
}
foreach {name strips} {xm39 1 xm37 1 xm1 0 xm4 0 xm3 0 xm7 0} {
    tie $name $strips 55.5 0.23
}
foreach {name strips} {
    xm55 {0 2 4} xm53 {0 2} xm51 1 xm49 1 xm44 1 xm43 1
    xm11 1 xm12 0 xm16 0 xm18 {0 2}
} {
    tie $name $strips 81.5
}
foreach {name strips} {xm40 1 xm38 1 xm2 0 xm5 0 xm8 0} {
    tie $name $strips 81.5 0.23
}
# norint carries the series pmos's source, so its ring is tied up separately
vwire metal1 47.8 [ring xm6 1] 81.5 0.23

foreach name {xm54 xm55 xm53 xm18} {
    strap $name
}
foreach {lower upper x} {
    xm54 xm55 8.605 xm52 xm53 14.095 xm50 xm51 17.22 xm48 xm49 20.35
    xm45 xm44 23.72 xm13 xm11 58.72 xm14 xm12 64.34 xm15 xm16 70.83
    xm17 xm18 73.955
} {
    link $lower $upper $x
}
foreach {lower upper x} {
    xm39 xm40 37.825 xm37 xm38 40.35 xm1 xm2 42.8 xm4 xm5 45.3
    xm3 xm6 47.8 xm7 xm8 50.25
} {
    link $lower $upper $x 0.23
}

# gates with no partner reach their track on a stub
set y1 66.0
set y2 66.8
set y3 67.6
set y4 68.4
foreach {name y} [list xm9 $y1 xm10 $y3 xm42 $y1 xm41 $y4] {
    lassign $dev($name) kind x
    vwire metal1 $x [expr {[pad $name] - 0.115}] [expr {$y + 0.15}] 0.3
}
vwire metal1 28.84 [expr {$y3 - 0.15}] [expr {[pad xm43] + 0.115}] 0.3

# drains: a via stack in each strip and third metal between them
proc drain {x lower upper {width 0.3}} {
    global dev
    set ys {}
    if {$lower ne {}} {
        set y [foot $lower]
        stack $x $y
        lappend ys $y
    }
    if {$upper ne {}} {
        set y [foot $upper]
        stack $x $y
        lappend ys $y
    }
    list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# ENA and ENAB drains
foreach k {1 3} {
    via1 [strip xm55 $k] [foot xm55]
}
hwire metal2 [foot xm55] [strip xm55 1] [strip xm55 3] 0.26
via2 9.0 [foot xm55]
stack 9.0 [foot xm54]
riser 9.0 56.0 [foot xm55] 0.6
drain 13.7 xm52 xm53
riser 13.7 54.8 [foot xm53] 0.6

# enable shifter and buffer chain
drain 16.825 xm50 xm51
riser 16.825 [foot xm50] [foot xm51]
drain 19.955 xm48 xm49
riser 19.955 [foot xm48] [foot xm49]
drain 23.075 xm45 xm44
riser 23.075 [foot xm45] [foot xm44]
drain 27.695 xm41 xm43
riser 27.695 53.9 [foot xm43]
drain 32.315 xm42 {}
riser 32.315 [foot xm42] $y3

# ENAB on y1 to the ENA driver, en2 and en1 down the chain
hline $y1 13.7 8.605
via2 13.7 $y1
via1 8.605 $y1
hline $y2 16.825 14.095
via2 16.825 $y2
via1 14.095 $y2
hline $y1 19.955 17.22
via2 19.955 $y1
via1 17.22 $y1

# enh and enhb
hline $y3 20.35 32.315
via1 20.35 $y3
via2 23.075 $y3
via1 28.84 $y3
via2 32.315 $y3
hline $y2 27.695 23.72
via2 27.695 $y2
via1 23.72 $y2

# 1.8 V drains
drain 37.58 xm39 xm40
riser 37.58 [foot xm39] [foot xm40]
drain 40.13 xm37 xm38
riser 40.13 [foot xm37] [foot xm38]
drain 43.02 xm1 xm2
riser 43.02 [foot xm1] [foot xm2]
drain 48.02 xm3 xm6
riser 48.02 [foot xm3] [foot xm6]
drain 50.47 xm7 xm8
riser 50.47 [foot xm7] [foot xm8]

# nor: both nmos drains, and the series pmos node
via1 45.52 [foot xm4]
hwire metal2 [foot xm4] 45.52 48.02 0.26
via1 45.57 71.0
via1 47.58 71.0
hwire metal2 71.0 45.57 47.58 0.26

# en, enb, relb, clkb and clk
hline $y4 37.58 28.09
via2 37.58 $y4
via1 28.09 $y4
hline $y1 40.13 32.71
via2 40.13 $y1
via1 37.825 $y1
via1 32.71 $y1
hline $y1 43.02 45.3
via2 43.02 $y1
via1 45.3 $y1
hline $y3 48.02 67.71
via2 48.02 $y3
via1 50.25 $y3
via1 67.71 $y3
hline $y1 50.47 55.35
via2 50.47 $y1
via1 55.35 $y1

# inputs from the top edge
foreach {name x xgate} {ENIN 40.95 40.35 CKREL 42.2 42.8 CKIN 47.2 47.8} {
    riser $x $y2 $height 0.4
    via2 $x $y2
    hline $y2 $x $xgate
    via1 $xgate $y2
    pin $name metal3 [expr {$x - 0.2}] [expr {$height - 0.5}] [expr {$x + 0.2}] $height
}

# clock shifter and buffer
drain 55.745 xm9 {}
riser 55.745 [foot xm9] $y2
drain 58.075 xm13 xm11
riser 58.075 [foot xm13] [foot xm11]
drain 64.985 xm14 xm12
riser 64.985 [foot xm14] [foot xm12]
drain 67.315 xm10 {}
riser 67.315 [foot xm10] $y4
drain 71.225 xm15 xm16
riser 71.225 [foot xm15] [foot xm16]
drain 74.35 xm17 xm18
riser 74.35 54.9 [foot xm18] 0.4

hline $y2 55.745 64.34
via2 55.745 $y2
via2 58.075 $y2
via1 64.34 $y2
hline $y4 58.72 70.83
via1 58.72 $y4
via2 64.985 $y4
via2 67.315 $y4
via1 70.83 $y4
hline $y1 71.225 73.955
via2 71.225 $y1
via1 73.955 $y1

# ck1 down to the split's gates
hwire metal3 55.1 41.8 74.55 0.4
riser 42.0 42.2 55.3 0.4
stack 42.0 42.2

# off-state keeper: two long pmos stood on end beside the branches
set yk 42.3
place xm47 sky130_fd_pr__pfet_g5v0d10v5 9.07 $yk -orient 90 w 0.42 l 20 nf 1 viagr 100
place xm46 sky130_fd_pr__pfet_g5v0d10v5 12.5 $yk -orient 90 w 0.42 l 20 nf 1 viagr 100
rect nwell 7.375 31.01 14.195 53.59
foreach x {9.07 12.5} {
    vwire metal1 [expr {$x - 0.9}] 28.5 [expr {$yk - 10.7}] 0.3
    vwire metal1 [expr {$x + 0.53}] [expr {$yk + 9.9}] 54.5 0.23
    via1 $x [expr {$yk + 10.145}]
}
hwire metal2 [expr {$yk + 10.145}] 9.07 12.5 0.3
rect metal1 8.86 [expr {$yk - 10.93}] 9.28 [expr {$yk - 10.03}]
stack 12.5 [expr {$yk - 10.145}]
riser 12.5 [expr {$yk - 10.145}] 54.3 0.4
hwire metal3 54.1 12.3 27.845 0.4

# ENA and ENAB down the left side to the bottom edge
hwire metal3 56.3 3.7 9.3 0.6
riser 4.0 0 56.6 0.6
hwire metal3 55.1 4.8 14.0 0.6
riser 5.1 0 55.4 0.6
pin ENA metal3 3.7 0 4.3 1.0
pin ENAB metal3 4.8 0 5.4 1.0

finish watrail_clkdrv

} message]} {
    puts stderr $message
}
quit -noprompt

if {[catch {

source [file join [file dirname [info script]] common.tcl]
start watrail_buffer

# a cell contacted on one side only has its channel moved towards the other
proc device {name kind x y w l nf args} {
    global dev
    place $name sky130_fd_pr__${kind}_g5v0d10v5 $x $y w $w l $l nf $nf {*}$args
    set contacts [dict merge {topc 1 botc 1} $args]
    set shift [expr {$kind eq "nfet" ? 0.155 : 0.18}]
    set yc $y
    if {![dict get $contacts topc]} {set yc [expr {$y + $shift}]}
    if {![dict get $contacts botc]} {set yc [expr {$y - $shift}]}
    set dev($name) [list $kind $x $yc $w $l $nf [dict get $contacts topc] [dict get $contacts botc]]
}

proc strip {name k} {
    global dev
    lassign $dev($name) kind x y w l nf
    expr {$x - ($nf * $l + ($nf - 1) * 0.29) / 2.0 - 0.145 + $k * ($l + 0.29)}
}

proc gate {name k} {
    global dev
    lassign $dev($name) kind x y w l nf
    expr {$x - ($nf * $l + ($nf - 1) * 0.29) / 2.0 + $l / 2.0 + $k * ($l + 0.29)}
}

proc top {name} {
    global dev
    lassign $dev($name) kind x y w
    expr {$y + $w / 2.0}
}

proc bottom {name} {
    global dev
    lassign $dev($name) kind x y w
    expr {$y - $w / 2.0}
}

# centre line of the gate contacts above (1) or below (-1) the channel
proc pad {name side} {
    global dev
    lassign $dev($name) kind x y w
    expr {$y + $side * ($w / 2.0 + ($kind eq "nfet" ? 0.275 : 0.32))}
}

# centre line of the ring bar above (1) or below (-1) the channel
proc ring {name side} {
    global dev
    lassign $dev($name) kind x y w l nf topc botc
    set contacted [expr {$side > 0 ? $topc : $botc}]
    if {!$contacted} {
        set gap 0.655
    } else {
        set gap [expr {$kind eq "nfet" ? 0.965 : 1.01}]
    }
    expr {$y + $side * ($w / 2.0 + $gap)}
}

proc strap {name side x1 x2} {
    set y [pad $name $side]
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

set width 57.0
set height 36.6
set xc 21.06

# vssa strap
rect metal1 0 0 $width 1.0
pin VSSA metal2 0 0 $width 1.0
for {set x 1.0} {$x < $width} {set x [expr {$x + 2.0}]} {
    via1 $x 0.5
}

# bottom row, rings level at the bottom
# Neighbouring hv nmos rings cannot share a bar (see the bias layout), so they
# stand 1 um apart.
set ybar 1.9
foreach {name x w l nf} [list \
    xmfoot 2.06 4 0.5 2 \
    xmloads $xc 7.5 5 6 \
    xmdrive 45.075 3 1 9 \
    xmclampout 53.615 1 0.5 1] {
    device $name nfet $x [expr {$ybar + 0.655 + $w / 2.0 + 0.155}] $w $l $nf botc 0 viagb 100
}
set ystage [pad xmdrive 1]

# mirror load row
# Fingers dummy, xmload1, xmload2, xmload2, xmload1, dummy share one diffusion, so
# the xmload1 drains lie outside and each dummy has both strips on MIRROR.
set load(LOADS) 3.4
set load(STAGE1) $ystage
set load(MIRROR) 8.8
foreach {k net} {0 MIRROR 1 MIRROR 2 LOADS 3 STAGE1 4 LOADS 5 MIRROR 6 MIRROR} {
    via1 [strip xmloads $k] $load($net)
}
hwire metal2 $load(MIRROR) [strip xmloads 0] [strip xmloads 6]

# load gates strapped to mirror
rect metal1 [expr {[gate xmloads 1] - 2.48}] [expr {[pad xmloads 1] - 0.115}] \
    [expr {[gate xmloads 4] + 2.48}] [expr {[pad xmloads 1] + 0.115}]
via1 $xc [pad xmloads 1]
vwire metal2 $xc $load(MIRROR) [pad xmloads 1] 0.3

# dummy gates up to the ring, ring down to the strap
foreach k {0 5} {
    rect locali [expr {[gate xmloads $k] - 2.0}] [expr {[top xmloads] + 0.19}] \
        [expr {[gate xmloads $k] + 2.0}] [ring xmloads 1]
}
foreach k {0 1 2 3 4 5} {
    vwire metal1 [gate xmloads $k] 0.5 [expr {[ring xmloads -1] + 0.1}] 0.5
}

# footswitch on the loads' sources
foreach k {0 2} {
    vwire metal1 [strip xmfoot $k] 0.5 [expr {[bottom xmfoot] + 0.1}] 0.23
}
via1 [strip xmfoot 1] $load(LOADS)
hwire metal2 $load(LOADS) [strip xmfoot 1] [strip xmloads 4]
strap xmfoot 1 [expr {[gate xmfoot 0] - 0.23}] [expr {[gate xmfoot 1] + 0.23}]

# input pair row between dummies
# Each name below is one finger (w 10, l 1.5) with its source strip on the left
# and its drain strip on the right. A gate on INN is contacted above the row, on
# INP below it, and on TAIL it is tied to the source and the well.
set yp 19.5
set track(TAIL) [expr {$yp - 3.0}]
set track(MIRROR) $yp
set track(STAGE1) [expr {$yp + 3.0}]
set track(INN) [expr {$yp + 7.0}]
set track(INP) [expr {$yp - 7.0}]
set x [expr {$xc - 2.5 * 3.13}]
set row {}
foreach {name gate drain} {
    xmdummy1 TAIL TAIL
    xminn1 INN MIRROR
    xminp1 INP STAGE1
    xminp2 INP STAGE1
    xminn2 INN MIRROR
    xmdummy2 TAIL TAIL
} {
    device $name pfet $x $yp 10 1.5 1
    via1 [strip $name 0] $track(TAIL)
    via1 [strip $name 1] $track($drain)
    switch $gate {
        INN {
            via1 $x [pad $name 1]
            vwire metal2 $x [pad $name 1] $track(INN) 0.3
        }
        INP {
            via1 $x [pad $name -1]
            vwire metal2 $x [pad $name -1] $track(INP) 0.3
        }
        TAIL {
            rect metal1 [expr {[strip $name 0] - 0.115}] [expr {[top $name] - 0.3}] \
                [expr {$x + 0.3}] [ring $name 1]
        }
    }
    lappend row $name
    set x [expr {$x + 3.13}]
}
set xleft [strip [lindex $row 0] 0]
set xright [strip [lindex $row end] 1]
foreach net {TAIL MIRROR STAGE1} {
    hwire metal2 $track($net) $xleft $xright
}
hwire metal2 $track(INN) 0 $xright
hwire metal2 $track(INP) 0 $xright
pin INN metal2 0 [expr {$track(INN) - 0.2}] 0.5 [expr {$track(INN) + 0.2}]
pin INP metal2 0 [expr {$track(INP) - 0.2}] 0.5 [expr {$track(INP) + 0.2}]

# pair well tie along the top bar
# The shared ring bars are left without generated contacts, which would come
# under the mcon spacing at each joint, and are contacted here instead.
set ywell [ring xminn1 1]
hwire metal1 $ywell [expr {$xleft - 0.5}] [expr {$xright + 0.5}] 0.3
foreach name $row {
    lassign $dev($name) kind x
    mcon $x $ywell
}

# mirror and stage1 between the rows
set xmirror [expr {$xc - 2.06}]
via2 $xmirror $load(MIRROR)
via2 $xmirror $track(MIRROR)
vwire metal3 $xmirror $load(MIRROR) $track(MIRROR)
set xstage [expr {$xc + 1.94}]
via2 $xstage $load(STAGE1)
via2 $xstage $track(STAGE1)
vwire metal3 $xstage $load(STAGE1) $track(STAGE1)

# vdda row: stage1 clamp, tail source and output source in one well
set yt 32.0
device xmtail pfet $xc $yt 4 2 2 topc 0
device xmsource pfet [expr {$xc + 2.96 + 10.975}] $yt 4 2 9 topc 0
set yvdda [ring xmtail 1]
device xmclampgate pfet [expr {$xc - 2.96 - 0.8 - 1.065}] [expr {$yvdda - 0.655 - 0.5 - 0.18}] 1 0.5 1 topc 0
hwire metal1 $yvdda [expr {[strip xmclampgate 0] - 0.7}] [expr {$xc + 24.95}] 0.3
foreach x [list [expr {[gate xmclampgate 0] - 0.53}] [expr {[gate xmclampgate 0] + 0.53}]] {
    mcon $x $yvdda
}
for {set x [expr {$xc - 2.5}]} {$x < $xc + 24.9} {set x [expr {$x + 1.0}]} {
    mcon $x $yvdda
}
foreach {name k} {xmclampgate 0 xmtail 0 xmtail 2 xmsource 0 xmsource 2 xmsource 4 xmsource 6 xmsource 8} {
    vwire metal1 [strip $name $k] [expr {[top $name] - 0.1}] $yvdda 0.23
}
foreach x [list [expr {$xc - 2.0}] [expr {$xc + 8.0}] [expr {$xc + 18.0}]] {
    vwire metal1 $x $yvdda [expr {$height - 0.5}] 0.5
}
pin VDDA metal1 0 [expr {$height - 1.0}] $width $height

# vbp gate strap
strap xmsource -1 0 [expr {[gate xmsource 8] + 0.98}]
pin VBP metal1 0 [expr {[pad xmtail -1] - 0.2}] 0.5 [expr {[pad xmtail -1] + 0.2}]

# tail up to the tail source drain
set ytail [expr {$yt - 1.0}]
stack $xc $ytail
via2 $xc $track(TAIL)
vwire metal3 $xc $track(TAIL) $ytail

# stage1 clamp drain down to the pair track
set xclamp [strip xmclampgate 1]
set yclamp [lindex $dev(xmclampgate) 2]
stack $xclamp $yclamp
via2 $xclamp $track(STAGE1)
vwire metal3 $xclamp $track(STAGE1) $yclamp

# ena: footswitch gates up the left side to the clamp gate
set xena [gate xmfoot 0]
set yena [pad xmclampgate -1]
stack $xena [pad xmfoot 1]
via2 $xena $yena
vwire metal3 $xena [pad xmfoot 1] $yena
via1 [gate xmclampgate 0] $yena
hwire metal2 $yena $xena [gate xmclampgate 0] 0.3
hwire metal3 $yp 0 $xena
pin ENA metal3 0 [expr {$yp - 0.2}] 0.5 [expr {$yp + 0.2}]

# output stage
set yout 3.2
foreach k {0 2 4 6 8} {
    vwire metal1 [strip xmdrive $k] 0.5 [expr {[bottom xmdrive] + 0.1}] 0.23
}
vwire metal1 [strip xmclampout 0] 0.5 [expr {[bottom xmclampout] + 0.1}] 0.23
foreach k {1 3 5 7 9} {
    via1 [strip xmdrive $k] $yout
}
via1 [strip xmclampout 1] $yout
hwire metal2 $yout [strip xmdrive 1] [strip xmclampout 1] 0.5

# drive gate on the stage1 track
strap xmdrive 1 [expr {[gate xmdrive 0] - 0.5}] [expr {[gate xmdrive 8] + 0.5}]
via1 [gate xmdrive 4] $ystage

# enab clamp gate
strap xmclampout 1 [expr {[gate xmclampout 0] - 0.23}] [expr {[gate xmclampout 0] + 0.23}]
via1 [gate xmclampout 0] [pad xmclampout 1]
hwire metal2 [pad xmclampout 1] [gate xmclampout 0] $width 0.3
pin ENAB metal2 [expr {$width - 0.5}] [expr {[pad xmclampout 1] - 0.15}] $width [expr {[pad xmclampout 1] + 0.15}]

# nulling resistor, stage1 at the bottom
set xr 55.5
set yr 19.25
place xrnull sky130_fd_pr__res_high_po_0p69 $xr $yr w 0.69 l 20
hwire metal2 $ystage [strip xmloads 3] $xr
via1 $xr [expr {$yr - 11.0}]
vwire metal2 $xr $ystage [expr {$yr - 11.0}] 0.3
mcon $xr [expr {$yr - 12.645}]
vwire metal1 $xr 0.5 [expr {$yr - 12.645}] 0.29

# miller capacitor, bottom plate on out
set xcap 45.5
set ycap 19.0
place xcc sky130_fd_pr__cap_mim_m3_1 $xcap $ycap w 15 l 15
foreach x [list [expr {[gate xmdrive 1] + 0.645}] [expr {[gate xmdrive 7] + 0.645}]] {
    via2 $x $yout
    vwire metal3 $x $yout [expr {$ycap - 7.6}] 0.5
}
foreach k {7 9} {
    set x [strip xmsource $k]
    stack $x [expr {$yt - 0.5}]
    vwire metal3 $x [expr {$ycap + 7.6}] [expr {$yt - 0.5}] 0.5
}
foreach k {1 3 5 7 9} {
    via1 [strip xmsource $k] [expr {$yt - 0.5}]
}
hwire metal2 [expr {$yt - 0.5}] [strip xmsource 1] [strip xmsource 9] 0.5
hwire metal3 $ycap [expr {$xcap + 8.0}] $width 0.5
pin OUT metal3 [expr {$width - 0.5}] [expr {$ycap - 0.25}] $width [expr {$ycap + 0.25}]

# comp: resistor top to the capacitor top plate
set ycomp [expr {$yr + 11.0}]
set xcomp [expr {$xcap + 5.5}]
stack $xr $ycomp
via3 $xr $ycomp
hwire metal4 $ycomp [expr {$xcomp - 0.3}] $xr 0.6
vwire metal4 $xcomp [expr {$ycap + 6.5}] [expr {$ycomp + 0.3}] 0.6

finish watrail_buffer

} message]} {
    puts stderr $message
}
quit -noprompt

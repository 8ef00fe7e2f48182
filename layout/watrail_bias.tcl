if {[catch {

source [file join [file dirname [info script]] common.tcl]
start watrail_bias

# places a device by the lower left of its fixed box, on which the centre
# line of its guard ring lies, and returns the right edge of that box
proc device {name kind xl yb w l nf args} {
    global dev
    box [um $xl] [um $yb] [um $xl] [um $yb]
    magic::gencell sky130::sky130_fd_pr__${kind}_g5v0d10v5 $name \
        w $w l $l nf $nf botc 0 {*}$args
    set dev($name) [list $kind $xl $yb $w $l $nf]
    expr {$xl + $nf * $l + ($nf - 1) * 0.29 + 1.63}
}

proc centre {name} {
    global dev
    lassign $dev($name) kind xl yb w l nf
    expr {$xl + ($nf * $l + ($nf - 1) * 0.29 + 1.63) / 2.0}
}

proc strip {name k} {
    global dev
    lassign $dev($name) kind xl yb w l
    expr {$xl + 0.67 + $k * ($l + 0.29)}
}

proc gate {name k} {
    global dev
    lassign $dev($name) kind xl yb w l
    expr {$xl + 0.815 + $l / 2.0 + $k * ($l + 0.29)}
}

proc bottom {name} {
    global dev
    lassign $dev($name) kind xl yb w l
    expr {$yb + 0.655}
}

proc top {name} {
    global dev
    lassign $dev($name) kind xl yb w l
    expr {$yb + 0.655 + $w}
}

proc pad {name} {
    global dev
    lassign $dev($name) kind xl yb w l
    expr {[top $name] + ($kind eq "nfet" ? 0.275 : 0.35)}
}

set width 56.6
set xenab 0.2
set xvbp 55.4
set xvbn 56.4

# source resistor, laid along the bottom
box 1um 0.6um 1um 0.6um
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 xrs w 2.85 l 49.5 viagl 100 viagr 100
rotate 90

# resistor pads and centre line once turned
set rsns 54.145
set rsvss 2.645
set rsy 2.59

# nmos pair row: xsn, dummy, B B A B B, dummy
# hv nmos rings cannot share a bar, because the tip implants either side
# of a 0.29 um tap end up 0.66 um apart, under the 0.7 um rule
set yn 5.58
set x 2.0
foreach {name nf extra} {
    xsn 1 {} dummy1 4 {viagate 0} xmn2a 4 {} xmn2b 4 {}
    xmn1 4 {} xmn2c 4 {} xmn2d 4 {} dummy2 4 {viagate 0}
} {
    set xend [device $name nfet $x $yn 8 1 $nf viagb 100 {*}$extra]
    set x [expr {$xend + 0.7}]
}

# small nmos row
set ys 16.0
set x 2.0
foreach {name w l} {xsc 0.42 0.5 xinj 0.42 10 xis 1 0.5 xpd 1 0.5} {
    set x [expr {[device $name nfet $x $ys $w $l 1] + ($name eq "xsc" ? 0.8 : 0.7)}]
}

# pmos switches and mirror, hung from one line
set yp 26.97
set x [device xpu pfet 30.0 [expr {$yp - 2.67}] 1 0.5 1 viagl 100]
set x [device xsa pfet [expr {$x + 0.8}] [expr {$yp - 3.67}] 2 0.5 1]
set xshared [device xmp1 pfet [expr {$x + 0.8}] [expr {$yp - 5.67}] 4 2 1 viagr 100]
set x [device xmp2 pfet $xshared [expr {$yp - 5.67}] 4 2 1 viagl 100]
device xsb pfet [expr {$x + 0.8}] [expr {$yp - 3.67}] 2 0.5 1

# start-up loads and switch
set yl 27.77
set x [device xss pfet 2.0 $yl 0.42 0.5 1 viagt 100 viagb 100 viagl 100]
set x [device xsl2 pfet $x $yl 0.42 20 1 viagt 100 viagb 100]
set xright [device xsl1 pfet $x $yl 0.42 20 1 viagt 100 viagb 100]

# vssa strap and resistor ring
pin VSSA metal1 0 0 $width 0.715
rect metal1 [expr {$rsvss - 0.85}] 0.485 [expr {$rsvss + 0.85}] 4.695
via1 [centre xmn1] 4.58
vwire metal2 [centre xmn1] 0.36 4.58
via1 [centre xmn1] 0.36

# pair row ring to the resistor ring
hwire metal1 $yn 1.885 [expr {$xend + 0.115}] 0.23
foreach name {dummy1 xmn1 dummy2} {
    vwire metal1 [centre $name] 4.58 $yn 0.5
}

# sources tied down to the ring
set down {}
foreach name {dummy1 xmn1 dummy2} {
    foreach k {0 1 2 3 4} {
        if {$name eq "xmn1" && $k % 2} continue
        lappend down [strip $name $k]
    }
}
lappend down [strip xsn 1]
foreach x $down {
    vwire metal1 $x $yn [expr {[bottom xmn1] + 0.1}] 0.23
}

# dummy gates tied up to the ring
foreach name {dummy1 dummy2} {
    rect locali [expr {[gate $name 0] - 0.5}] [expr {[top $name] + 0.19}] \
        [expr {[gate $name 3] + 0.5}] [expr {$yn + 9.62}]
}

# vbn gate strap
set ystrap [expr {[pad xmn1] + 0.1}]
rect metal1 [expr {[gate xsn 0] - 0.48}] [expr {[pad xmn1] - 0.115}] [expr {$width - 0.04}] [expr {$ystrap + 0.2}]
foreach k {1 3} {
    vwire metal1 [strip xmn1 $k] [expr {[top xmn1] - 0.1}] $ystrap 0.23
}
stack $xvbn $ystrap

# ns and vbp tracks
set yns [expr {[bottom xmn1] + 2.5}]
set yvbp [expr {[bottom xmn1] + 5.5}]
foreach name {xmn2a xmn2b xmn2c xmn2d} {
    foreach k {0 2 4} {via1 [strip $name $k] $yns}
    foreach k {1 3} {via1 [strip $name $k] $yvbp}
}
hwire metal2 $yns [strip xmn2a 0] $rsns
vwire metal2 $rsns $rsy $yns
via1 $rsns $rsy
hwire metal2 $yvbp [strip xmn2a 1] $width
via2 $xvbp $yvbp
pin VBP metal2 [expr {$width - 0.4}] [expr {$yvbp - 0.2}] $width [expr {$yvbp + 0.2}]

# small nmos row ring and ties
foreach x [list [centre xsc] [centre xinj] [centre xis] [expr {[centre xpd] + 0.75}]] {
    vwire locali $x [expr {$yn + 9.62}] $ys 0.3
}
foreach {name k} {xsc 1 xis 1 xpd 0} {
    vwire locali [strip $name $k] $ys [expr {[bottom $name] + 0.1}] 0.17
}
rect metal1 [strip xinj 1] [expr {[bottom xinj] + 0.1}] [strip xis 0] [expr {[top xinj] - 0.1}]
vwire metal1 [strip xpd 1] [expr {$ystrap - 0.1}] [expr {[bottom xpd] + 0.2}] 0.23

# sense
set xsense [strip xsn 0]
stack $xsense 13.8
stack $xsense [expr {[bottom xsc] + 0.13}]
# the injector's gate pad is level with the enab pad of xsc, so sense crosses above it
set ygate [expr {[pad xinj] + 0.58}]
via2 $xsense $ygate
hwire metal2 $ygate $xsense [gate xinj 0] 0.3
via1 [gate xinj 0] [pad xinj]
vwire metal2 [gate xinj 0] [pad xinj] $ygate 0.3
set ysense [expr {($yl + 0.655) + 0.21}]
stack $xsense $ysense
vwire metal3 $xsense 13.8 $ysense

# channel tracks
set yenab 19.3
set yena 20.1
set yvbp2 20.9
hwire metal2 $yenab $xenab [gate xsb 0]
hwire metal2 $yena 0 [gate xpu 0]
pin ENA metal2 0 [expr {$yena - 0.2}] 0.4 [expr {$yena + 0.2}]
hwire metal2 $yvbp2 [strip xinj 0] $xvbp
vwire metal3 $xvbp $yvbp $yvbp2
via2 $xvbp $yvbp2

# enab trunk
via1 [gate xsc 0] [pad xsc]
hwire metal2 [pad xsc] $xenab [gate xsc 0] 0.3
via2 $xenab [pad xsc]
via2 $xenab $yenab
via1 [gate xss 0] [pad xss]
hwire metal2 [pad xss] $xenab [gate xss 0] 0.3
via2 $xenab [pad xss]
pin ENAB metal3 0 [expr {[pad xsc] - 0.15}] 0.4 [expr {[pad xss] + 0.165}]

# small nmos gates and drains
via1 [gate xpd 0] [pad xpd]
vwire metal2 [gate xpd 0] [pad xpd] $yenab 0.3
stack [gate xis 0] [pad xis]
vwire metal3 [gate xis 0] [pad xis] $yena
via2 [gate xis 0] $yena
set yinj [expr {[bottom xinj] + 0.21}]
stack [strip xinj 0] $yinj
vwire metal3 [strip xinj 0] $yinj $yvbp2
via2 [strip xinj 0] $yvbp2

# pmos bridges
set ybridge 25.3
rect metal1 [strip xpu 1] [expr {$ybridge - 0.2}] [strip xsa 0] [expr {$ybridge + 0.2}]
rect metal1 [strip xsa 1] [expr {$ybridge - 0.2}] [strip xmp1 0] [expr {$ybridge + 0.2}]
rect metal1 [strip xmp2 1] [expr {$ybridge - 0.2}] [strip xsb 0] [expr {$ybridge + 0.2}]

# pmos vdda
rect metal1 [expr {[strip xmp1 1] - 0.115}] [expr {[bottom xmp1] + 0.15}] \
    [expr {[strip xmp2 0] + 0.115}] [expr {[top xmp1] - 0.25}]
vwire metal1 $xshared [expr {[top xmp1] - 0.3}] [expr {$yl + 0.1}] 0.23
set xleft [lindex $dev(xpu) 1]
rect metal1 [expr {$xleft - 0.115}] [expr {[bottom xpu] + 0.35}] [expr {[strip xpu 0] + 0.115}] [expr {[top xpu] - 0.25}]
vwire metal1 $xleft [expr {[top xpu] - 0.3}] [expr {$yl + 0.1}] 0.23

# pmos gates
stack [gate xpu 0] [pad xpu]
vwire metal3 [gate xpu 0] $yena [pad xpu]
via2 [gate xpu 0] $yena
set xnode [expr {([strip xpu 1] + [strip xsa 0]) / 2.0}]
stack $xnode $ybridge
vwire metal3 $xnode $yvbp2 $ybridge
via2 $xnode $yvbp2
stack [gate xsa 0] [pad xsa]
vwire metal3 [gate xsa 0] $yenab [pad xsa]
via2 [gate xsa 0] $yenab
via1 [gate xmp1 0] [pad xmp1]
via1 [gate xmp2 0] [pad xmp2]
hwire metal2 [pad xmp1] [gate xmp1 0] [gate xmp2 0] 0.3
via2 $xshared [pad xmp1]
vwire metal3 $xshared $yvbp2 [pad xmp1]
via2 $xshared $yvbp2
stack [gate xsb 0] [pad xsb]
vwire metal3 [gate xsb 0] $yenab [pad xsb]
via2 [gate xsb 0] $yenab

# vbn trunk
set yvbn1 24.6
via1 [strip xsb 1] $yvbn1
hwire metal2 $yvbn1 [strip xsb 1] $xvbn
via2 $xvbn $yvbn1
via1 [gate xsl2 0] [pad xsl2]
via1 [gate xsl1 0] [pad xsl1]
hwire metal2 [pad xsl1] [gate xsl2 0] $xvbn 0.3
via2 $xvbn [pad xsl1]
pin VBN metal3 [expr {$width - 0.4}] [expr {$ystrap - 0.165}] $width [expr {[pad xsl1] + 0.165}]

# start-up chain
rect metal1 [strip xss 1] [bottom xss] [strip xsl2 0] [top xss]
rect metal1 [strip xsl2 1] [bottom xss] [strip xsl1 0] [top xss]
# xsl1 source is tied by li, because vias on a third side of its ring put
# the corner contacts 0.17 um apart
rect locali [strip xsl1 1] [bottom xss] $xright [top xss]

# vdda strap
hwire metal1 $yl 1.885 [expr {$xright + 0.115}] 0.23
vwire metal1 $xright $yl [expr {$yl + 2.09}] 0.23
set ytop [expr {$yl + 2.09}]
pin VDDA metal1 0 [expr {$ytop - 0.115}] $width [expr {$ytop + 0.85}]

finish watrail_bias

} message]} {
    puts stderr $message
}
quit -noprompt

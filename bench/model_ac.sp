watrail model_ac: small-signal values of the model, awake and tracking
.include header.spice
.include cells.spice
.include $ROOT/netlist/watrail.spice
.include $ROOT/bench/watrail_awake.inc

vrailsrc rail_src 0 dc {vrail} ac 1
iprobe 0 xmacro.mid dc 0 ac 0

.control
save xmacro.hold rail out xmacro.mid vddd

* rail to hold and pad
ac dec 50 1k 10g
let track = mag(v(xmacro.hold) / v(rail))
let pad = mag(v(out) / v(xmacro.hold))
wrdata ac_track.txt track pad

* impedance at MID with the rail quiet
alter @vrailsrc[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 10g
let impedance = mag(v(xmacro.mid))
wrdata ac_mid.txt impedance

* rail to MID in hold, the clock released with CKIN low
alter @iprobe[acmag] = 0
alter @vrailsrc[acmag] = 1
op
let logic_level = v(vddd)
alter @vckrel[dc] = $&logic_level
ac dec 50 1k 10g
let hold_ratio = mag(v(xmacro.mid) / v(rail))
wrdata ac_hold.txt hold_ratio
.endc
.end

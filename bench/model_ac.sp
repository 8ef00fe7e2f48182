watrail model_ac: small-signal values of the model, awake and tracking
.include header.spice
.include cells.spice
.include $ROOT/netlist/watrail.spice
.include $ROOT/bench/watrail_awake.inc

vrailsrc rail_src 0 dc {vrail} ac 1
vgrailsrc grail_src 0 dc {vgrail}
iprobe 0 xmacro.mid dc 0 ac 0
iwell 0 xmacro.xsampler.well dc 0 ac 0

* HOLD kept at its track level in hold, where leakage alone would float it hundreds of mV away
* and move the junction and gate capacitances that the coupling ratios depend on
vlevel level 0 0
rlevel level xmacro.hold 1e15

.control
save xmacro.hold rail out xmacro.mid xmacro.xsampler.well vssa
op
let track_level = v(xmacro.hold)
alter @vlevel[dc] = $&track_level

* rail to hold, pad and the sampler's well
* Inner nodes are taken against VSSA, which bounces on its package inductance with the
* divider's current, because the hold capacitor holds HOLD against VSSA.
ac dec 50 1k 10g
let track = mag((v(xmacro.hold) - v(vssa)) / v(rail))
let pad = mag(v(out) / v(xmacro.hold))
let well = mag((v(xmacro.xsampler.well) - v(vssa)) / v(rail))
wrdata ac_track.txt track pad well

* impedance at MID with the rail quiet
alter @vrailsrc[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 10g
let impedance = mag(v(xmacro.mid) - v(vssa))
wrdata ac_mid.txt impedance

* rail to MID in hold, the clock released with CKIN low
alter @iprobe[acmag] = 0
alter @vrailsrc[acmag] = 1
let logic_level = @vvddd[dc]
alter @vckrel[dc] = $&logic_level
alter @rlevel[resistance] = 10meg
ac dec 50 1k 10g
let hold_ratio = mag((v(xmacro.mid) - v(vssa)) / v(rail))
wrdata ac_hold.txt hold_ratio

* MID alone and the well alone onto HOLD in hold, the rail quiet
alter @vrailsrc[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 10g
let from_mid = real((v(xmacro.hold) - v(vssa)) / (v(xmacro.mid) - v(vssa)))
wrdata ac_from_mid.txt from_mid
alter @iprobe[acmag] = 0
alter @iwell[acmag] = 1
ac dec 50 1k 10g
let from_well = real((v(xmacro.hold) - v(vssa)) / (v(xmacro.xsampler.well) - v(vssa)))
wrdata ac_from_well.txt from_well
.endc
.end

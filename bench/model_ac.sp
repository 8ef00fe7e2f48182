watrail model_ac: small-signal values of the model, awake and tracking
.include header.spice
.include cells.spice
.include $ROOT/netlist/watrail.spice
.include $ROOT/bench/watrail_awake.inc

vrailsrc rail_src 0 dc {vrail} ac 1
vgrailsrc grail_src 0 dc {vgrail} ac 0
iprobe 0 xmacro.mid dc 0 ac 0
iwell 0 xmacro.xsampler.well dc 0 ac 0
iprobeg 0 xmacro.midg dc 0 ac 0
iwellg 0 xmacro.xsamplerg.well dc 0 ac 0

* HOLD and HOLDG kept at their track levels in hold, where leakage alone would float them hundreds
* of mV away and move the junction and gate capacitances that the coupling ratios depend on
vlevel level 0 0
rlevel level xmacro.hold 1e15
vlevelg levelg 0 0
rlevelg levelg xmacro.holdg 1e15

.control
save xmacro.hold rail out xmacro.mid xmacro.xsampler.well vssa
save xmacro.holdg grail outg xmacro.midg xmacro.xsamplerg.well
op
let track_level = v(xmacro.hold)
alter @vlevel[dc] = $&track_level
let track_level_ground = v(xmacro.holdg)
alter @vlevelg[dc] = $&track_level_ground

* rail to hold, pad and the sampler's well
* Inner nodes are taken against VSSA, which bounces on its package inductance with the
* divider's current, because the hold capacitor holds HOLD against VSSA.
ac dec 50 1k 10g
let track = mag((v(xmacro.hold) - v(vssa)) / v(rail))
let pad = mag(v(out) / v(xmacro.hold))
let well = mag((v(xmacro.xsampler.well) - v(vssa)) / v(rail))
wrdata ac_track.txt track pad well
let ground_rail = mag((v(xmacro.holdg) - v(vssa)) / v(rail))
let ground_pad = mag(v(outg) / v(xmacro.holdg))
let ground_well = mag((v(xmacro.xsamplerg.well) - v(vssa)) / v(rail))
wrdata ac_ground_track.txt ground_rail ground_pad ground_well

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

* ground channel, back in track
alter @iwell[acmag] = 0
alter @vckrel[dc] = 0
alter @rlevel[resistance] = 1e15

* GRAIL to HOLDG, the rail quiet
alter @vgrailsrc[acmag] = 1
ac dec 50 1k 10g
let ground_grail = mag((v(xmacro.holdg) - v(vssa)) / v(grail))
wrdata ac_ground_grail.txt ground_grail

* impedance at MIDG with both rails quiet
alter @vgrailsrc[acmag] = 0
alter @iprobeg[acmag] = 1
ac dec 50 1k 10g
let ground_impedance = mag(v(xmacro.midg) - v(vssa))
wrdata ac_ground_mid.txt ground_impedance

* RAIL and GRAIL to MIDG in hold
alter @iprobeg[acmag] = 0
let logic_level = @vvddd[dc]
alter @vckrel[dc] = $&logic_level
alter @rlevelg[resistance] = 10meg
alter @vrailsrc[acmag] = 1
ac dec 50 1k 10g
let ground_rail_hold = mag((v(xmacro.midg) - v(vssa)) / v(rail))
wrdata ac_ground_hold_rail.txt ground_rail_hold
alter @vrailsrc[acmag] = 0
alter @vgrailsrc[acmag] = 1
ac dec 50 1k 10g
let ground_grail_hold = mag((v(xmacro.midg) - v(vssa)) / v(grail))
wrdata ac_ground_hold_grail.txt ground_grail_hold

* MIDG alone and the well alone onto HOLDG in hold, both rails quiet
alter @vgrailsrc[acmag] = 0
alter @iprobeg[acmag] = 1
ac dec 50 1k 10g
let ground_from_mid = real((v(xmacro.holdg) - v(vssa)) / (v(xmacro.midg) - v(vssa)))
wrdata ac_ground_from_mid.txt ground_from_mid
alter @iprobeg[acmag] = 0
alter @iwellg[acmag] = 1
ac dec 50 1k 10g
let ground_from_well = real((v(xmacro.holdg) - v(vssa)) / (v(xmacro.xsamplerg.well) - v(vssa)))
wrdata ac_ground_from_well.txt ground_from_well
.endc
.end

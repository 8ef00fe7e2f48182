watrail alias1g: 1 GHz rail tone sampled at 0.9999 MHz
.include header.spice
.include cells.spice
.include $ROOT/netlist/watrail.spice

.param settle = 24
.param ck_period = {1 / 0.9999meg}
.param ck_delay = 100n
.param t_enable = 200n
.param t_disable = 1
.param clk_cycles = 1e6
.include $ROOT/bench/watrail_wake.inc

vrailsrc rail_src 0 dc {vrail} sin({vrail} 50m 1g)
vgrailsrc grail_src 0 dc {vgrail}

.control
* transient, woken by the sequencer
save v(out) v(xmacro.hold) v(ckin) v(ready) v(xmacro.phi) v(vssa) v(outg)
tran 25p 11.4u 0 25p
wrdata alias.txt v(out) v(xmacro.hold) v(ckin) v(ready) v(xmacro.phi) v(vssa)
* the ground estimate, for the rail tone's leak into it
wrdata ground.txt v(out) v(outg) v(ckin) v(ready)

* Icarus can run only once in a process, so the ac reference is a second
* circuit without the sequencer, awake and tracking from bench sources
source alias1g_reference.cir
ac dec 20 1k 2g
* the held voltage is across the hold capacitor, which returns to VSSA
let track = mag((v(xmacro.hold) - v(vssa)) / v(rail))
let pad = mag(v(out) / v(xmacro.hold))
meas ac track_1k find track at = 1k
meas ac track_1g find track at = 1g
meas ac pad_100k find pad at = 100k
let awake = abs(track_1k / 0.25 - 1) lt 0.01 and abs(pad_100k - 1) lt 0.01
* an asleep macro gives a reference no fit can meet
let ac_gain = awake ? track_1g * pad_100k : 1e-6
print awake ac_gain
.endc
.end

watrail alias1g: 1 GHz rail tone sampled at 0.9999 MHz
.include ../netlist/watrail.spice

.param settle = 24
.param ck_period = {1 / 0.9999meg}
.param ck_delay = 100n
.param t_enable = 200n
.param t_disable = 1
.param clk_cycles = 1e6
.include watrail_wake.inc

vrailsrc rail_src 0 dc {vrail} ac 1 sin({vrail} 50m 1g)

* bench enable for the ac reference, disconnected in the transient
vforce force_src 0 {vlogic}
rforce force_src enin 50

.control
* ac reference with the macro awake and tracking, the sequencer cut off
alter renin = 1e12
ac dec 20 1k 2g
let track = mag(v(xmacro.hold) / v(rail))
let pad = mag(v(out) / v(xmacro.hold))
meas ac track_1k find track at = 1k
meas ac track_1g find track at = 1g
meas ac pad_100k find pad at = 100k
let awake = abs(track_1k / 0.25 - 1) < 0.01 & abs(pad_100k - 1) < 0.01
* an asleep macro gives a reference no fit can meet
let ac_gain = awake ? track_1g * pad_100k : 1e-6
print awake ac_gain

* transient, woken by the sequencer
alter renin = 300
alter rforce = 1e12
save v(out) v(xmacro.hold) v(ckin) v(ready)
tran 25p 11.4u 0 25p
wrdata alias.txt v(out) v(xmacro.hold) v(ckin) v(ready)
.endc
.end

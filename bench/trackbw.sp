watrail trackbw: track-mode bandwidth from RAIL to HOLD
* every leaf, so that a configuration listing only one block still finds the others
.include ../netlist/watrail_divider.spice
.include ../netlist/watrail_clkdrv.spice
.include ../netlist/watrail_sampler.spice
.include ../netlist/watrail_buffer.spice
.include ../netlist/watrail_bias.spice
.include ../netlist/watrail.spice

.include watrail_awake.inc

vrailsrc rail_src 0 dc {vrail} ac 1

.control
ac dec 50 1k 20g
let track = mag(v(xmacro.hold) / v(rail))
let pad = mag(v(out) / v(xmacro.hold))
meas ac track_1k find track at = 1k
meas ac pad_100k find pad at = 100k
let corner_level = track_1k / sqrt(2)
meas ac f_3db when track = $&corner_level fall = 1
let awake = abs(track_1k / 0.25 - 1) lt 0.01 and abs(pad_100k - 1) lt 0.01
* an asleep macro reads no bandwidth
let bw_mhz = awake ? f_3db / 1e6 : 0
print awake track_1k pad_100k bw_mhz
.endc
.end

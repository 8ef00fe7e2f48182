watrail trackbw: track-mode bandwidth from RAIL to HOLD
* every leaf, so that a configuration listing only one block still finds the others
.include ../netlist/watrail_divider.spice
.include ../netlist/watrail_gdivider.spice
.include ../netlist/watrail_clkdrv.spice
.include ../netlist/watrail_sampler.spice
.include ../netlist/watrail_buffer.spice
.include ../netlist/watrail_bias.spice
.include ../netlist/watrail_decap.spice
.include ../netlist/watrail.spice

.include watrail_awake.inc

vrailsrc rail_src 0 dc {vrail} ac 1
vgrailsrc grail_src 0 dc {vgrail}

.control
ac dec 50 1k 20g
* the held voltage is across the hold capacitor, which returns to VSSA, and the
* rail is taken against VSSA too, so that VSSA's bounce on its bond wire stays out
let track = mag((v(xmacro.hold) - v(vssa)) / (v(rail) - v(vssa)))
let pad = mag(v(out) / v(xmacro.hold))
meas ac track_1k find track at = 1k
meas ac pad_100k find pad at = 100k
* divider compensation, the 50 MHz gain against the 1 kHz gain
meas ac track_50m find track at = 50meg
let flat_db = 20 * log10(track_50m / track_1k)
let corner_level = track_1k / sqrt(2)
meas ac f_3db when track = $&corner_level fall = 1
let awake = abs(track_1k / 0.25 - 1) lt 0.01 and abs(pad_100k - 1) lt 0.01
* an asleep macro reads no bandwidth
let bw_mhz = awake ? f_3db / 1e6 : 0
print awake track_1k pad_100k bw_mhz flat_db
wrdata trackbw.txt track
.endc
.end

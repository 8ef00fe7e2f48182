watrail phase: PHIB's lag behind PHI at the hold edge, at the samplers, in the whole macro
.include ../netlist/watrail_divider.spice
.include ../netlist/watrail_gdivider.spice
.include ../netlist/watrail_clkdrv.spice
.include ../netlist/watrail_sampler.spice
.include ../netlist/watrail_buffer.spice
.include ../netlist/watrail_bias.spice
.include ../netlist/watrail_decap.spice
.include ../netlist/watrail.spice

.param settle = 24
.param ck_period = 1u
.param ck_delay = 100n
.param t_enable = 100n
.param t_disable = 1
.param clk_cycles = 1e6
.include watrail_wake.inc

vrailsrc rail_src 0 dc {vrail}
vgrailsrc grail_src 0 dc {vgrail}

.control
save v(xmacro.phi) v(xmacro.phib) v(ready)
tran 20p 1.4u 0 20p
let vh = @vvdda[dc]
let vl = @vvddd[dc]
* the last hold edge, well after READY
let t_phi_fall = 0
meas tran t_phi_fall when v(xmacro.phi)={vh/2} fall=last
* the lag from one measure, because the edge times alone print to 1 ps
let lag = 1
meas tran lag trig v(xmacro.phi) val={vh/2} fall=last targ v(xmacro.phib) val={vh/2} rise=last
let ready_end = 0
meas tran ready_end find v(ready) at = 1.39u
let lag_ps = 1e12 * lag
* no lag is read unless the macro was awake and both edges fell in the last period
if ready_end < vl / 2 or t_phi_fall < 1.0u or abs(lag) > 1n
    let lag_ps = 1e6
end
print lag_ps
.endc
.end

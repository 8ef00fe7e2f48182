watrail alias100m: 100 MHz rail tone sampled at 0.999 MHz
* every leaf, so that a configuration listing only one block still finds the others
.include ../netlist/watrail_divider.spice
.include ../netlist/watrail_gdivider.spice
.include ../netlist/watrail_clkdrv.spice
.include ../netlist/watrail_sampler.spice
.include ../netlist/watrail_buffer.spice
.include ../netlist/watrail_bias.spice
.include ../netlist/watrail_decap.spice
.include ../netlist/watrail.spice

.param settle = 24
.param ck_period = {1 / 0.999meg}
.param ck_delay = 100n
.param t_enable = 200n
.param t_disable = 1
.param clk_cycles = 1e6
.include watrail_wake.inc

vrailsrc rail_src 0 dc {vrail} sin({vrail} 50m 100meg)
vgrailsrc grail_src 0 dc {vgrail}

.control
save v(out) v(xmacro.hold) v(ckin) v(ready) v(xmacro.phi) v(vssa) v(outg)
* the 100 MHz tone in steps of at most 250 ps, 40 to its period as the 1 GHz benches
* take at 25 ps (doc/runtime.md compares it with 100 ps)
tran 100p 11.4u 0 250p
wrdata alias.txt v(out) v(xmacro.hold) v(ckin) v(ready) v(xmacro.phi) v(vssa)
* the ground estimate, for the rail tone's leak into it
wrdata ground.txt v(out) v(outg) v(ckin) v(ready)
.endc
.end

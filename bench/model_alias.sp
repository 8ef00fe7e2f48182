watrail model_alias: the model's rail and ground-rail tones on the transistors
.include header.spice
.include cells.spice
.include $ROOT/netlist/watrail.spice

.param tone = 400meg
* the ground rail's tone, 300 kHz above the 200th multiple of the clock, aliases to 300 kHz,
* where no second-order product with the rail's tone falls on the rail's 100 kHz alias
.param ground_amplitude = 50m
.param ground_tone = 200.25meg
.param settle = 24
.param ck_period = {1 / 0.99975meg}
.param ck_delay = 100n
.param t_enable = 200n
.param t_disable = 1
.param clk_cycles = 1e6
.include $ROOT/bench/watrail_wake.inc

vrailsrc rail_src 0 dc {vrail} sin({vrail} 50m {tone})
vgrailsrc grail_src 0 dc {vgrail} sin({vgrail} {ground_amplitude} {ground_tone})

.control
save v(out) v(outg) v(ckin) v(ready)
tran 50p 11.4u 0 50p
wrdata alias_transistors.txt v(out) v(ckin) v(ready)
wrdata alias_transistors_ground.txt v(outg) v(ckin) v(ready)
.endc
.end

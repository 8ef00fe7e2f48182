watrail pedestal: held OUT against a quarter of the DC rail, and OUTG against RAIL/4 + GRAIL/2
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
save v(out) v(rail) v(outg) v(grail)
* the inputs are DC: a step of at most 500 ps, shortened by the clock edges where they
* need it (doc/runtime.md compares it with 100 ps)
tran 100p 3.1u 0 500p
meas tran out_held find v(out) at = 3.09u
meas tran rail_held find v(rail) at = 3.09u
meas tran outg_held find v(outg) at = 3.09u
meas tran grail_held find v(grail) at = 3.09u
let error_mv = 1e3 * (out_held - rail_held / 4)
let ground_error_mv = 1e3 * (outg_held - rail_held / 4 - grail_held / 2)
print error_mv ground_error_mv
.endc
.end

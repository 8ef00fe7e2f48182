watrail power: active power sampling at 1 MHz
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
save i(vvdda) i(vvddd) i(vrailsrc) i(vgrailsrc) v(vdda_src) v(vddd_src) v(rail_src) v(grail_src)
* the inputs are DC: a step of at most 500 ps, shortened by the clock edges where they
* need it (doc/runtime.md compares it with 100 ps)
tran 100p 7.1u 0 500p
let p_vdda = -v(vdda_src) * i(vvdda)
let p_vddd = -v(vddd_src) * i(vvddd)
let p_rail = -v(rail_src) * i(vrailsrc)
* GRAIL takes current from the macro, so its source delivers negative power when above 0 V
let p_grail = -v(grail_src) * i(vgrailsrc)
meas tran p_vdda_avg avg p_vdda from = 2.1u to = 7.1u
meas tran p_vddd_avg avg p_vddd from = 2.1u to = 7.1u
meas tran p_rail_avg avg p_rail from = 2.1u to = 7.1u
meas tran p_grail_avg avg p_grail from = 2.1u to = 7.1u
let p_vdda_mw = 1e3 * p_vdda_avg
let p_vddd_mw = 1e3 * p_vddd_avg
let p_rail_mw = 1e3 * p_rail_avg
let p_grail_mw = 1e3 * p_grail_avg
let p_active_mw = p_vdda_mw + p_vddd_mw + p_rail_mw + p_grail_mw
print p_vdda_mw p_vddd_mw p_rail_mw p_grail_mw p_active_mw
.endc
.end

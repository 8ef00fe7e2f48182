watrail supplyorder: one supply missing while the others are up
.include ../netlist/watrail.spice

* logic supply absent: VDDA and RAIL ramp up, GRAIL sits at its level, VDDD and every logic input stay at 0 V
vvdda_a vdda_a_src 0 pwl(0 0 1u {vdd})
rvdda_a vdda_a_src vdda_a 1
vrail_a rail_a_src 0 pwl(0 0 1u {vrail})
rrail_a rail_a_src rail_a 1
vgrail_a grail_a_src 0 {vgrail}
rgrail_a grail_a_src grail_a 1
vlogic_a logic_a 0 0
xnologic vdda_a 0 logic_a rail_a grail_a logic_a logic_a logic_a out_a outg_a watrail
cpad_a out_a 0 1p
cpadg_a outg_a 0 1p

* analog supply absent: RAIL ramps up, GRAIL at its level, VDDD up and idle, VDDA at 0 V
vvdda_b vdda_b 0 0
vrail_b rail_b_src 0 pwl(0 0 1u {vrail})
rrail_b rail_b_src rail_b 1
vvddd_b vddd_b 0 {vlogic}
vgrail_b grail_b_src 0 {vgrail}
rgrail_b grail_b_src grail_b 1
vidle_b idle_b 0 0
xnoanalog vdda_b 0 vddd_b rail_b grail_b idle_b idle_b idle_b out_b outg_b watrail
cpad_b out_b 0 1p
cpadg_b outg_b 0 1p

.control
save i(vvdda_a) i(vrail_a) i(vgrail_a) v(xnologic.ena) i(vrail_b) i(vvdda_b) i(vgrail_b)
tran 1n 10u 0 10n
meas tran i_vdda_a avg i(vvdda_a) from = 5u to = 10u
meas tran i_rail_a avg i(vrail_a) from = 5u to = 10u
meas tran ena_no_vddd find v(xnologic.ena) at = 10u
meas tran i_rail_b avg i(vrail_b) from = 5u to = 10u
meas tran i_vdda_b avg i(vvdda_b) from = 5u to = 10u
meas tran i_grail_a avg i(vgrail_a) from = 5u to = 10u
meas tran i_grail_b avg i(vgrail_b) from = 5u to = 10u
let i_vddd_off_na = -1e9 * (i_vdda_a + i_rail_a)
let i_vdda_off_na = -1e9 * i_rail_b
let i_into_vdda_na = 1e9 * i_vdda_b
* into GRAIL from the macro
let i_grail_no_vddd_na = 1e9 * i_grail_a
let i_grail_no_vdda_na = 1e9 * i_grail_b
print ena_no_vddd i_into_vdda_na i_vddd_off_na i_vdda_off_na i_grail_no_vddd_na i_grail_no_vdda_na
.endc
.end

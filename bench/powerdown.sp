watrail powerdown: sleep current with CLK_SYS stopped
.include ../netlist/watrail.spice

* wake, then EN falls and CLK_SYS stops one cycle later while CKIN runs on
.param settle = 24
.param ck_period = 1u
.param ck_delay = 100n
.param t_enable = 200n
.param t_disable = 2.001u
.param clk_cycles = 101
.include watrail_wake.inc

* a tone on GRAIL gives the ground divider's footswitch Vgs on its negative peaks
.param grail_tone = 0
vrailsrc rail_src 0 dc {vrail}
vgrailsrc grail_src 0 dc {vgrail} sin({vgrail} {grail_tone} 100meg)

* bias block alone, asleep, for its own current
vbias_supply bias_vdda 0 {vdd}
vbias_ena bias_ena 0 0
vbias_enab bias_enab 0 {vdd}
xbias_alone bias_ena bias_enab bias_vbp bias_vbn bias_vdda 0 watrail_bias

.control
save i(vvdda) i(vvddd) i(vrailsrc) i(vgrailsrc) i(vbias_supply) v(enin) v(ckrel) v(ready)
tran 1n 22u 0 1n
meas tran i_vdda avg i(vvdda) from = 17u to = 22u
meas tran i_rail avg i(vrailsrc) from = 17u to = 22u
meas tran i_vddd avg i(vvddd) from = 17u to = 22u
meas tran i_grail avg i(vgrailsrc) from = 17u to = 22u
meas tran i_bias avg i(vbias_supply) from = 17u to = 22u
meas tran v_enin_asleep find v(enin) at = 3u
meas tran v_ckrel_asleep find v(ckrel) at = 3u
meas tran v_ready_asleep find v(ready) at = 3u
let i_vdda_na = -1e9 * i_vdda
let i_rail_na = -1e9 * i_rail
let i_vddd_na = -1e9 * i_vddd
* into GRAIL from the macro
let i_grail_na = 1e9 * i_grail
let i_bias_na = -1e9 * i_bias
let i_total_na = i_vdda_na + i_rail_na
print i_vdda_na i_rail_na i_vddd_na i_grail_na i_bias_na v_enin_asleep v_ckrel_asleep v_ready_asleep i_total_na
.endc
.end

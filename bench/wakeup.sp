watrail wakeup: enable to OUT within 2 mV of final
.include ../netlist/watrail.spice

* release lands just after a CKIN fall, so the first on-grid hold is a whole period away
.param settle = 24
.param ck_period = 1u
.param ck_delay = 465n
.param t_enable = 1u
.param t_disable = 1
.param clk_cycles = 1e6
.include watrail_wake.inc

vrailsrc rail_src 0 dc {vrail}
vgrailsrc grail_src 0 dc {vgrail}

.control
save v(out) v(ckin) v(en) v(ready) v(xmacro.hold) v(xmacro.ena) v(xmacro.vbp) v(vssa) v(outg) v(xmacro.holdg)
* the inputs are DC: a step of at most 500 ps, shortened by the enable and clock edges
* where they need it (doc/runtime.md compares it with 100 ps)
tran 100p 6.5u 0 500p
wrdata wakeup.txt v(out) v(ckin) v(en) v(ready) v(xmacro.hold) v(xmacro.ena) v(xmacro.vbp) v(vssa) v(outg) v(xmacro.holdg)
.endc
.end

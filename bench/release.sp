watrail release: the first hold after READY is on the sampling grid
.include ../netlist/watrail.spice

* the clock is released about 525 ns after EN, at 1725 ns, in the CKIN low phase
* that ck_delay places
.param settle = 24
.param ck_period = {1 / 0.999meg}
.param ck_delay = 200n
.param t_enable = 1.2u
.param t_disable = 1
.param clk_cycles = 1e6
.include watrail_wake.inc

vrailsrc rail_src 0 dc {vrail} sin({vrail} 50m 100meg)
vgrailsrc grail_src 0 dc {vgrail}

.control
save v(out) v(xmacro.hold) v(ckin) v(ready) v(xmacro.phi) v(ckrel)
* the 100 MHz tone in steps of at most 250 ps, 40 to its period as the 1 GHz benches
* take at 25 ps (doc/runtime.md compares it with 100 ps)
tran 100p 8.5u 0 250p
wrdata release.txt v(out) v(xmacro.hold) v(ckin) v(ready) v(xmacro.phi) v(ckrel)
.endc
.end

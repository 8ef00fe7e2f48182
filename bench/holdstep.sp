watrail holdstep: HOLD's move in hold after a rail step just before the hold edge
.include ../netlist/watrail.spice

.param settle = 24
.param ck_period = 1u
.param ck_delay = 100n
.param t_enable = 200n
.param t_disable = 1
.param clk_cycles = 1e6
.include watrail_wake.inc

* steps of +50, -100 and +50 mV, each ending 1 ns before a CKIN fall (2.5 ns before
* PHI falls), so that HOLD has tracked them and OUT has barely followed at the hold edge
vrailsrc rail_src 0 pwl(0 {vrail} 2.149u {vrail} 2.150u {vrail + 0.05} 4.149u {vrail + 0.05}
+ 4.150u {vrail - 0.05} 6.149u {vrail - 0.05} 6.150u {vrail})
vgrailsrc grail_src 0 dc {vgrail}

.control
save v(out) v(xmacro.hold) v(ckin) v(ready) v(xmacro.phi) v(vssa) v(xmacro.mid) v(xmacro.xsampler.well)
* DC with 1 ns rail steps: a step of at most 250 ps, shortened by the edges where they
* need it (doc/runtime.md compares it with 50 ps)
tran 50p 8.1u 0 250p
wrdata holdstep.txt v(out) v(xmacro.hold) v(ckin) v(ready) v(xmacro.phi) v(vssa)
* MID and the well, for the model's kickback without its feedthrough (tools/watrail_params.py)
wrdata holdstep_paths.txt v(xmacro.mid) v(xmacro.xsampler.well) v(vssa)
.endc
.end

watrail model_hold: held value, droop and feedthrough with the clock released
.include header.spice
.include cells.spice
.include $ROOT/netlist/watrail.spice

* supplies through their package and grid resistance
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 1
vvddd vddd_src 0 {vlogic}
rvddd vddd_src vddd 1
rrail rail_src rail 1

* awake and released from bench sources, 1 us clock
venin enin_src 0 {vlogic}
renin enin_src enin 50
vckrel ckrel_src 0 {vlogic}
rckrel ckrel_src ckrel 50
vckin ckin_src 0 pulse(0 {vlogic} 100n 100p 100p 50n 1u)
rckin ckin_src ckin 50

xmacro vdda 0 vddd rail ckin ckrel enin out watrail
cpad out 0 1p

* DC rail, then 50 mV up at 1.6 us, in the second hold, so the third hold edge samples
* a higher level (tools/watrail_params.py knows the times)
vrailsrc rail_src 0 pwl(0 {vrail} 1.6u {vrail} 1.601u {vrail + 0.05})

.control
save v(out) v(xmacro.hold) v(xmacro.mid) v(xmacro.phi)
tran 20p 2.4u 0 20p
wrdata hold.txt v(out) v(xmacro.hold) v(xmacro.mid) v(xmacro.phi)
.endc
.end

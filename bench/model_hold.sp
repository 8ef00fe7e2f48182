watrail model_hold: held value and droop with the clock released
.include header.spice
.include cells.spice
.include $ROOT/netlist/watrail.spice
.include $ROOT/bench/watrail_awake.inc

* DC rail, then 50 mV up at 1.6 us, in the second hold, so the third hold edge samples
* a higher level (tools/watrail_params.py knows the times)
vrailsrc rail_src 0 pwl(0 {vrail} 1.6u {vrail} 1.601u {vrail + 0.05})
vgrailsrc grail_src 0 dc {vgrail}

.control
* clock released, 1 us clock with 50 ns high from 100 ns
let logic_level = @vvddd[dc]
alter @vckrel[dc] = $&logic_level
alter @vckin[pulse] = [ 0 $&logic_level 100n 100p 100p 50n 1u ]

save v(out) v(xmacro.hold) v(xmacro.phi) v(vssa) v(outg) v(xmacro.holdg)
tran 20p 2.4u 0 20p
wrdata hold.txt v(out) v(xmacro.hold) v(xmacro.phi) v(vssa)
wrdata hold_ground.txt v(outg) v(xmacro.holdg) v(xmacro.phi) v(vssa)
.endc
.end

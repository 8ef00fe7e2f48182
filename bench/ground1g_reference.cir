watrail ground1g ac reference
.include header.spice
.include cells.spice
.include $ROOT/netlist/watrail.spice
.include $ROOT/bench/watrail_awake.inc

vrailsrc rail_src 0 dc {vrail}
vgrailsrc grail_src 0 dc {vgrail} ac 1
.end

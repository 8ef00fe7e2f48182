watrail alias1g ac reference
.include header.spice
.include cells.spice
.include $ROOT/netlist/watrail.spice
.include $ROOT/bench/watrail_awake.inc

vrailsrc rail_src 0 dc {vrail} ac 1
vgrailsrc grail_src 0 dc {vgrail}
.end

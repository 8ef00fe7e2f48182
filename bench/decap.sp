watrail decap: capacitance from VDDA to VSSA
.include ../netlist/watrail_decap.spice

vsupply vdda 0 dc {vdd} ac 1
xdecap vdda 0 watrail_decap

.control
save vsupply#branch
ac dec 20 100k 10meg
let admittance = -i(vsupply)
let capacitance = imag(admittance) / (2 * pi * frequency)
let c_farad = 0
meas ac c_farad find capacitance at = 1meg
let c_pf = c_farad * 1e12
echo "c_pf = $&c_pf"
.endc
.end

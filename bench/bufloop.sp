bufloop
.option reltol=1e-4

* both leaves, so that a configuration listing only one of them still finds the other
.include ../netlist/watrail_bias.spice
.include ../netlist/watrail_buffer.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
vsense vdda vdda_buffer 0

* enables, power-down at 4 us
vena ena_source 0 pwl(0 {vdd} 4u {vdd} 4.0001u 0)
rena ena_source ena 50
venab enab_source 0 pwl(0 0 4u 0 4.0001u {vdd})
renab enab_source enab 50

* bias
xbias ena enab vbp vbn vdda 0 watrail_bias

* hold node, 50 mV step at 2 us
vhold hold_source 0 pwl(0 {vrail/4} 2u {vrail/4} 2.0001u {vrail/4-0.05})
rhold hold_source inp 100
chold inp 0 1p

* buffer and pad
xbuffer inp inn out vbp ena enab vdda_buffer 0 watrail_buffer
cpad out 0 1p

* loop break at the pad
vprobe inn out dc 0 ac 1
iinject 0 out dc 0 ac 0

.control
save out inn vprobe#branch

* voltage then current injection
ac dec 50 1k 1g
let loop_voltage = -v(out)/v(inn)
alter @vprobe[acmag]=0
alter @iinject[acmag]=1
ac dec 50 1k 1g
let loop_current = -(1+i(vprobe))/i(vprobe)

* loop gain after Middlebrook and Tian
let tv = ac1.loop_voltage
let loop = (tv*loop_current-1)/(tv+loop_current+2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let ugf = 0
meas ac ugf when loop_db=0 fall=1
let phase_at_ugf = -180
meas ac phase_at_ugf find loop_phase at=$&ugf
let pm_deg = 180+phase_at_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"

* closed loop, step and power-down
alter @vprobe[acmag]=0
alter @iinject[acmag]=0
save out inp vsense#branch
tran 0.1n 8u

* each default fails its figure if the measure finds nothing
let difference = v(out)-v(inp)
let offset = 1
meas tran offset avg difference from=1.8u to=2u
let i_awake = 0
meas tran i_awake avg i(vsense) from=1.8u to=2u
let out_final = 0
meas tran out_final avg v(out) from=3.9u to=4u
let error = abs(v(out)-out_final)
let t_settle = 1
meas tran t_settle when error=1e-4 cross=last from=2u to=4u
let i_down = 1
meas tran i_down avg i(vsense) from=7.8u to=8u

let offset_mv = offset*1e3
let i_vdda_ua = i_awake*1e6
let i_pd_na = i_down*1e9
let settle_ns = (t_settle-2u)*1e9
echo "offset_mv = $&offset_mv"
echo "i_vdda_ua = $&i_vdda_ua"
echo "i_pd_na = $&i_pd_na"
echo "settle_ns = $&settle_ns"
.endc
.end

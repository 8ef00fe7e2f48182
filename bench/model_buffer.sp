watrail model_buffer: bias start, buffer step and slew
.include header.spice
.include cells.spice

vsupply supply 0 {vdd}
rsupply supply vdda 1

* enables, awake at 100 ns
vena ena_source 0 pwl(0 0 100n 0 100.1n {vdd})
rena ena_source ena 50
venab enab_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
renab enab_source enab 50

xbias ena enab vbp vbn vdda 0 watrail_bias

* bias copy, as in the biasstart bench
xcopy drain vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcopy drain sink 0
vsink sink 0 1

* hold node: 10 mV down at 2 us, then 0.2 V to 0.7 V and back
vhold hold_source 0 pwl(0 {vrail/4} 2u {vrail/4} 2.0001u {vrail/4 - 0.01}
+ 2.6u {vrail/4 - 0.01} 2.61u 0.2 3u 0.2 3.0001u 0.7 3.5u 0.7 3.5001u 0.2)
rhold hold_source inp 100
chold inp 0 1p

xbuffer inp out out vbp ena enab vdda 0 watrail_buffer
cpad out 0 1p

.control
save v(inp) v(out) i(vcopy)
tran 50p 4u 0 50p
wrdata buffer.txt v(inp) v(out) i(vcopy)
.endc
.end

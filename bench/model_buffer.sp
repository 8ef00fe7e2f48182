watrail model_buffer: bias start, buffer step and slew
.include header.spice
.include cells.spice

* supplies through the package and grid impedance of the harnesses
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda_pkg 1
lvdda vdda_pkg vdda 0.5n
vvssa vssa_src 0 0
rvssa vssa_src vssa_pkg 0.5
lvssa vssa_pkg vssa 0.5n

* enables, awake at 100 ns
vena ena_source 0 pwl(0 0 100n 0 100.1n {vdd})
rena ena_source ena 50
venab enab_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
renab enab_source enab 50

xbias ena enab vbp vbn vdda vssa watrail_bias

* bias copy, as in the biasstart bench
xcopy drain vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcopy drain sink 0
vsink sink 0 1

* hold node against VSSA, as the hold capacitor sees it: 10 mV down at 2 us, then 0.2 V to
* 0.7 V and back
vhold hold_source vssa pwl(0 {vrail/4} 2u {vrail/4} 2.0001u {vrail/4 - 0.01}
+ 2.6u {vrail/4 - 0.01} 2.61u 0.2 3u 0.2 3.0001u 0.7 3.5u 0.7 3.5001u 0.2)
rhold hold_source inp 100
chold inp vssa 1p

xbuffer inp out out vbp ena enab vdda vssa watrail_buffer
cpad out 0 1p

.control
save v(inp) v(out) i(vcopy)
tran 50p 4u 0 50p
wrdata buffer.txt v(inp) v(out) i(vcopy)
.endc
.end

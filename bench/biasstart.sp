biasstart

* enable step at full supply
vsup1 sup1 0 {vdd}
rsup1 sup1 vdda1 1
vblk1 vdda1 pin1 0
vena1 enas1 0 pwl(0 0 100n 0 100.1n {vdd})
rena1 enas1 ena1 50
venab1 enabs1 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
renab1 enabs1 enab1 50
xbias1 ena1 enab1 vbp1 vbn1 pin1 0 watrail_bias

* buffer mirrors and copy device
xload1 vdda1 vbp1 vdda1 vdda1 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xcopy1 drain1 vbp1 vdda1 vdda1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcopy1 drain1 sink1 0
vsink1 sink1 0 1

* supply ramp with enable following
vsup2 sup2 0 pwl(0 0 100n 0 1.1u {vdd})
rsup2 sup2 vdda2 1
vena2 enas2 0 pwl(0 0 100n 0 1.1u {vdd})
rena2 enas2 ena2 50
venab2 enabs2 0 0
renab2 enabs2 enab2 50
xbias2 ena2 enab2 vbp2 vbn2 vdda2 0 watrail_bias

* same loads on the ramped supply
xload2 vdda2 vbp2 vdda2 vdda2 sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xcopy2 drain2 vbp2 vdda2 vdda2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcopy2 drain2 sink2 0

* second sink ramps with VDDA to keep the copy drain junction reverse biased
vsink2 sink2 0 pwl(0 0 100n 0 1.1u 1)

* gear, because trapezoidal integration leaves a slow false gate current on the 50 ohm enable nodes
.option method=gear

.control
save i(vblk1) i(vcopy1) i(vcopy2)
tran 0.5n 2.2u 0 1n

meas tran i_step find i(vcopy1) at=1.1u
meas tran i_ramp find i(vcopy2) at=2.1u
meas tran i_pd avg i(vblk1) from=50n to=100n
let i_step_ua = i_step*1e6
let i_ramp_ua = i_ramp*1e6
let i_bias_ua = min(i_step_ua, i_ramp_ua)
let i_pd_na = i_pd*1e9

* settling walks back from the end, because the current can overshoot
let error = abs(i(vcopy1)/i_step - 1)
let count = length(time)
let index = count - 1
let t_settle = 0
while index > 0
  if time[index] < 100.05n
    break
  end
  if error[index] > 0.05
    let t_settle = time[index]
    break
  end
  let index = index - 1
end
let t_start_ns = (t_settle - 100.05n)*1e9

print i_step_ua i_ramp_ua i_bias_ua i_pd_na t_start_ns
.endc
.end

driver

* supplies
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 1
vddd vddd_s 0 {vlogic}
rddd vddd_s vddd 1

* logic inputs
vckin ckin_s 0 pulse(0 {vlogic} 50n 100p 100p 50n 200n)
rckin ckin_s ckin 50
vckrel ckrel_s 0 pulse(0 {vlogic} 560n 100p 100p 1u 2u)
rckrel ckrel_s ckrel 50
venin enin_s 0 pulse(0 {vlogic} 520n 100p 100p 1u 2u)
renin enin_s enin 50

xdut ckin ckrel enin vddd vdda 0 phi phib ena enab watrail_clkdrv

* sampler loads, the rail and ground channels' samplers on the same phi and phib
xsam rail mid hold phi phib 0 watrail_sampler
vrail rail 0 {vrail}
vmid mid_s 0 {vrail/4}
rmid mid_s mid 1k
vhold hold_s 0 {vrail/4}
rhold hold_s hold 100k
xsamg rail midg holdg phi phib 0 watrail_sampler
vmidg midg_s 0 {vrail/4+vgrail/2}
rmidg midg_s midg 1k
vholdg holdg_s 0 {vrail/4+vgrail/2}
rholdg holdg_s holdg 100k

* footswitch and power-down switch gates on ENA, switch gates on ENAB
xfoot foot ena 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
rfoot foot 0 10
* the ground divider's two footswitches, the GRAIL leg's with its source on GRAIL
vgrail grail 0 {vgrail}
xfootg footg ena grail 0 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
rfootg footg grail 10
xfootv footv ena 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
rfootv footv 0 20
* the second buffer adds 16 fF of gates on ENA and 2 fF on ENAB, and the longer wires to it 20 fF and 10 fF
cena ena 0 0.24p
cenab enab 0 0.31p

* second copy, VDDA ramped with VDDD and every input at 0 V
vdda2 vdda2_s 0 pwl(0 0 1u {vdd})
rdda2 vdda2_s vdda2 1
xoff 0 0 0 0 vdda2 0 phi2 phib2 ena2 enab2 watrail_clkdrv
xfoot2 foot2 ena2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
rfoot2 foot2 0 10
xfootg2 footg2 ena2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
rfootg2 footg2 0 10
xfootv2 footv2 ena2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
rfootv2 footv2 0 20
cena2 ena2 0 0.24p
cenab2 enab2 0 0.31p
* both samplers' gates
cphi2 phi2 0 0.4p
cphib2 phib2 0 0.4p

.control
save v(phi) v(phib) v(ena) v(enin) v(ckin) v(ena2) i(vdda) i(vdda2)
tran 5p 1.1u 0 20p
let vh = @vdda[dc]
let vl = @vddd[dc]

* skew and edges in the last clock period
meas tran tpf when v(phi)={vh/2} fall=1 td=880n
meas tran tbr when v(phib)={vh/2} rise=1 td=880n
meas tran tpr when v(phi)={vh/2} rise=1 td=830n
meas tran tbf when v(phib)={vh/2} fall=1 td=830n
let skew_fall_ps = (tbr-tpf)*1e12
let skew_rise_ps = (tbf-tpr)*1e12

meas tran phif when v(phi)={0.9*vh} fall=1 td=880n
meas tran phif2 when v(phi)={0.1*vh} fall=1 td=880n
meas tran phir when v(phi)={0.1*vh} rise=1 td=830n
meas tran phir2 when v(phi)={0.9*vh} rise=1 td=830n
meas tran phibr when v(phib)={0.1*vh} rise=1 td=880n
meas tran phibr2 when v(phib)={0.9*vh} rise=1 td=880n
meas tran phibf when v(phib)={0.9*vh} fall=1 td=830n
meas tran phibf2 when v(phib)={0.1*vh} fall=1 td=830n
let phi_fall_ps = (phif2-phif)*1e12
let phi_rise_ps = (phir2-phir)*1e12
let phib_rise_ps = (phibr2-phibr)*1e12
let phib_fall_ps = (phibf2-phibf)*1e12

* input to 90 % delays
meas tran tenin when v(enin)={vl/2} rise=1
meas tran tena when v(ena)={0.9*vh} rise=1
let ena_rise_ns = (tena-tenin)*1e9
meas tran tckin when v(ckin)={vl/2} rise=1 td=600n
meas tran tphi when v(phi)={0.9*vh} rise=1 td=600n
let phi_rise_ns = (tphi-tckin)*1e9

* default off and power-down
meas tran ena2v find v(ena2) at=1.1u
let ena_novddd_v = ena2v
meas tran ioff avg i(vdda2) from=1.05u to=1.1u
let i_vdda_novddd_na = -ioff*1e9
meas tran ipd avg i(vdda) from=20n to=420n
let i_vdda_pd_na = -ipd*1e9

print skew_fall_ps skew_rise_ps phi_fall_ps phi_rise_ps phib_rise_ps phib_fall_ps
print ena_rise_ns phi_rise_ns ena_novddd_v i_vdda_novddd_na i_vdda_pd_na
.endc
.end

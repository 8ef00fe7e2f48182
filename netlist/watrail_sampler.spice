* watrail_sampler
.subckt watrail_sampler RAIL MID HOLD PHI PHIB VSSA

* pass gate
* 20/0.5 in 2 fingers: Ron x 1 pF still well above the 400 MHz track corner at 3.0 V, 85 C,
* with half the channel charge of a 40/0.5, so the residual after the dummy halves too
xmn MID PHI HOLD VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* At 0.4 to 0.5 V the pmos stays below threshold and carries no signal. 4/0.5 keeps its
* junctions on HOLD and its gate-to-well charge small.
xmp MID PHIB HOLD WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half-size dummies on the hold side
* source and drain shorted, driven by the opposite phase, so they take back the channel charge
xmnd HOLD PHIB HOLD VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpd HOLD PHI HOLD WELL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos well, rail filtered
* The well sits at the rail's DC level, above every p+ on MID and HOLD, and never on VDDA,
* so RAIL cannot back-power VDDA. A well on MID carried the rail tone during hold, which
* coupled onto HOLD through the p+ junctions. 100 kohm and 0.3 pF filter it from 5 MHz up.
xrwell RAIL WELL VSSA sky130_fd_pr__res_high_po w=0.35 l=100
xcwell WELL VSSA sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* hold capacitor
* 1 pF keeps the buffer's Cgs share of the held step under 3.5 %
xch HOLD VSSA sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends watrail_sampler

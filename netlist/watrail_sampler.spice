* watrail_sampler
.subckt watrail_sampler RAIL MID HOLD PHI PHIB VSSA

* pass gate
* 24/0.5 in 2 fingers keeps the extracted track bandwidth above 1 GHz at ss, 3.0 V, 85 C with
* a 1.98 V rail, with 60 % of the channel charge of a 40/0.5, so the residual after the dummy
* shrinks in the same ratio
xmn MID PHI HOLD VSSA sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* At 0.4 to 0.5 V the pmos stays below threshold and carries no signal. 4/0.5 keeps its
* junctions on HOLD and its gate-to-well charge small.
xmp MID PHIB HOLD WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half-size dummies on the hold side
* source and drain shorted, driven by the opposite phase, so they take back the channel charge
xmnd HOLD PHIB HOLD VSSA sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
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

* watrail_sampler
.subckt watrail_sampler RAIL MID HOLD PHI PHIB VSSA

* pass gate
* 40/0.5 in 4 fingers: Ron x 1 pF well above the 400 MHz track corner at 3.0 V, 85 C
xmn MID PHI HOLD VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* pmos at the nmos size so that its overlap charge opposes the nmos side
* Wells on MID, never on VDDA, so RAIL cannot back-power VDDA. A well on RAIL couples the
* rail tone into the floating hold node, and a well on HOLD couples the gates through
* their bulk capacitance, so MID is the only quiet choice.
xmp MID PHIB HOLD MID sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* half-size dummies on the hold side
* source and drain shorted, driven by the opposite phase, so they take back the channel charge
xmnd HOLD PHIB HOLD VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpd HOLD PHI HOLD MID sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* hold capacitor
* 1 pF keeps the buffer's Cgs share of the held step under 3.5 %
xch HOLD VSSA sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends watrail_sampler

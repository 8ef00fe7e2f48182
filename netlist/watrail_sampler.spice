* watrail_sampler
.subckt watrail_sampler RAIL MID HOLD PHI PHIB VSSA

* pass gate
* 44/0.5 in 4 fingers keeps the track bandwidth above 1 GHz at ss, 3.0 V, 85 C with MID or
* MIDG at 0.57 V. The dividers present about 7.3 pF to MID in track, so the switch's pole
* sits near 1/(Ron Chold) and the 30/0.5 read 744 MHz there.
xmn MID PHI HOLD VSSA sky130_fd_pr__nfet_g5v0d10v5 w=44 l=0.5 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
* At 0.4 to 0.57 V the pmos stays below threshold and carries no signal. Its p+ on HOLD
* couples the well's move after a rail step, so two 0.84 um fingers share one HOLD strip,
* a fifth of the 4/0.5's drain.
xmp MID PHIB HOLD WELL sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 nf=2 ad=0.4872 as=0.2436 pd=4.52 ps=2.26

* half-size dummies on the hold side
* source and drain shorted, driven by the opposite phase, so they take back the channel charge
* drawn as two 11/0.5 halves
xmnd HOLD PHIB HOLD VSSA sky130_fd_pr__nfet_g5v0d10v5 w=22 l=0.5 nf=1 ad=6.38 as=6.38 pd=45.16 ps=45.16
* drawn as two 0.42/0.5 halves, the least width the device allows
xmpd HOLD PHI HOLD WELL sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84

* pmos well, rail filtered
* The well sits at the rail's DC level, above every p+ on MID and HOLD, and never on VDDA,
* so RAIL cannot back-power VDDA. A well on MID carried the rail tone during hold, which
* coupled onto HOLD through the p+ junctions. 100 kohm and 0.3 pF filter it from 5 MHz up.
xrwell RAIL WELL VSSA sky130_fd_pr__res_high_po w=0.35 l=100
xcwell WELL VSSA sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* hold capacitor
* 1.8 pF, the largest single MIM the kit draws, keeps the buffer's kickback and the
* well's coupling after a rail step under 3 % of HOLD less OUT at ff_hot
xch HOLD VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends watrail_sampler

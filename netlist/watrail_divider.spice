* watrail_divider
.subckt watrail_divider RAIL MID FOOT ENA VSSA

* upper arm, two strings of three units
* 2.85 um units about 43 um long keep the ratio sigma near 0.9 mV. Two strings halve R1 so
* that R1 C1 is about 17 ns, and MID recovers within the 50 ns track from the charge that
* the switch draws when PHI rises. With one string (35 ns) the first sample after the clock
* release sat 2.8 mV from the later ones at tt, and OUT settled only at the first on-grid hold.
xr1a RAIL top1a VSSA sky130_fd_pr__res_high_po w=2.85 l=43
xr1b top1a top2a VSSA sky130_fd_pr__res_high_po w=2.85 l=43
xr1c top2a MID VSSA sky130_fd_pr__res_high_po w=2.85 l=43
xr1d RAIL top1b VSSA sky130_fd_pr__res_high_po w=2.85 l=43
xr1e top1b top2b VSSA sky130_fd_pr__res_high_po w=2.85 l=43
xr1f top2b MID VSSA sky130_fd_pr__res_high_po w=2.85 l=43

* lower arm, two units in parallel
* each shortened by twice the footswitch's on-resistance (about 7 ohm at tt)
xr2a MID FOOT VSSA sky130_fd_pr__res_high_po w=2.85 l=42.88
xr2b MID FOOT VSSA sky130_fd_pr__res_high_po w=2.85 l=42.88

* compensation, R1 C1 = R2 (C2 + load)
* The capacitors are those of the ground divider, C1 its Cg and C2 its 2 Cg and trim, so
* that MID and MIDG present the same capacitance to the samplers. The two channels then
* track a rail tone with the same gain and phase up to the switch's pole, which the ground
* estimate 2 (OUTG - OUT) needs at 1 GHz. With a 22.4 um C1 the track poles differed by
* half and the estimate kept about 9 % of a 1 GHz rail tone.
* C1 alone, since the sampler's well reaches RAIL only through its 100 kohm filter
xc1a RAIL MID sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc1b RAIL MID sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* C2 is 3 C1 less the load on MID in track, straight to VSSA so that the footswitch
* carries none of its current
xc2a MID VSSA sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc2b MID VSSA sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc2c MID VSSA sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc2d MID VSSA sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* trim, set on the project's extraction of the sampler, buffer and bias so that the 50 MHz
* gain equals the 1 kHz gain at tt
xc2t MID VSSA sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1

* footswitch
* 400 um in 40 fingers: under 10 ohm at 3.0 V and 85 C, about 5 nA off at ff 85 C
xmf FOOT ENA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

* footswitch gate keeper
* Gated from RAIL, so ENA stays at VSSA when VDDA is absent and gate leakage
* from FOOT would lift it. Two 0.42/20 in series take well under 1 uA while awake.
xmk1 ENA RAIL keep VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk2 keep RAIL VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends watrail_divider

* watrail_gdivider
.subckt watrail_gdivider RAIL GRAIL MIDG ENA VSSA

* Three legs from MIDG of one time constant, so MIDG = RAIL/4 + GRAIL/2 at every frequency.
* The load on MIDG in track (the 1.8 pF hold capacitor, the buffer's input and the wiring,
* about 2.06 pF as the rail divider's C2 shows) is part of the VSSA leg's Cg, so Cg must
* exceed it: Cg is two 24 um MIM squares (about 2.34 pF) and Rg two 5 kohm units, a time
* constant near 23 ns and 135 uA from a 1.8 V rail.

* leg to RAIL, Rg parallel Cg
* two of the rail divider's 2.85 um units, so both dividers' ratios share one sheet and width
xr1a RAIL rg1 VSSA sky130_fd_pr__res_high_po w=2.85 l=43
xr1b rg1 MIDG VSSA sky130_fd_pr__res_high_po w=2.85 l=43
* two 24 um squares, the unit of all three legs' capacitors
xc1a RAIL MIDG sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc1b RAIL MIDG sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* leg to GRAIL, Rg/2 parallel 2 Cg
* one unit, shortened by its footswitch's on-resistance (about 7 ohm at tt)
xr2 MIDG footg VSSA sky130_fd_pr__res_high_po w=2.85 l=42.94
* four units straight to GRAIL, so the footswitch carries none of the leg's fast current
xc2a MIDG GRAIL sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc2b MIDG GRAIL sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc2c MIDG GRAIL sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xc2d MIDG GRAIL sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* footswitch, source on GRAIL
* the rail divider's 400 um in 40 fingers: about 7 ohm on, about 5 nA off at ff 85 C
xmfg footg ENA GRAIL VSSA sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

* leg to VSSA, Rg parallel Cg
* two units, the second shortened by its footswitch's on-resistance (about 14 ohm at tt)
xr3a MIDG rg3 VSSA sky130_fd_pr__res_high_po w=2.85 l=43
xr3b rg3 footv VSSA sky130_fd_pr__res_high_po w=2.85 l=42.88
* trim, Cg less the load on MIDG in track
xc3 MIDG VSSA sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
* footswitch
* half the GRAIL leg's, for half its current
xmfv footv ENA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

.ends watrail_gdivider

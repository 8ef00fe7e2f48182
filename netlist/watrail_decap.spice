* watrail_decap
.subckt watrail_decap VDDA VSSA

* The PHI edge's current returns through the VSSA package inductance, and VSSA rang by up
* to 60 mV while PHI fell. The hold capacitors and the VSSA legs follow VSSA but MIDG's GRAIL
* leg does not, so the ring reached the ground channel's pedestal. Nominal at ff, 3.6 V and
* -40 C the two channels' pedestals differed by 16.2 mV without decoupling, 8.2 mV with
* 20 pF and 5.3 mV with 50 pF.

* thick-oxide nmos in inversion, about 50 pF
* 20 um squares in 42 fingers keep the channel's resistance under 10 ohm
xmc VSSA VDDA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=840 l=20 nf=42 ad=121.8 as=127.6 pd=852.18 ps=892.76

.ends watrail_decap

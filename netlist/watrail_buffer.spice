* watrail_buffer
.subckt watrail_buffer INP INN OUT VBP ENA ENAB VDDA VSSA

* tail
* two units of the 4/2 bias diode for 20 uA
xmtail TAIL VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input pair
* 30 um^2 a device keeps the tail kickback on the 1.8 pF hold node within the 3.5 % of hold_coupling, and 20/1.5 gives the most gm for that area
* wells on TAIL to remove the body effect at the 0.4 V input
xminn MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xminp STAGE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* edge dummies of the common-centroid pair row, every terminal on TAIL
xmdummy1 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdummy2 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load
* 15/5 runs at a lower gm/Id than a 1 um load, so its threshold mismatch adds about 1.2 mV rms
* at the input, against 3.2 mV from the input pair
* W/L of 3 holds the overdrive near 0.25 V, which keeps the input pair saturated at ff_hot
* one diffusion of dummy, load1, load2, load2, load1, dummy, so each finger shares both strips
* with its neighbours and has half of each
xmload1 MIRROR MIRROR LOADS VSSA sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 nf=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmload2 STAGE1 MIRROR LOADS VSSA sky130_fd_pr__nfet_g5v0d10v5 w=15 l=5 nf=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
* edge dummies of the load row, gate on VSSA and both strips on MIRROR beside the load1 drain,
* so they carry no current and leave no path round the footswitch
xmdummy3 MIRROR VSSA MIRROR VSSA sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 nf=1 ad=2.175 as=1.0875 pd=15.58 ps=7.79
xmdummy4 MIRROR VSSA MIRROR VSSA sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5 nf=1 ad=2.175 as=1.0875 pd=15.58 ps=7.79

* second stage
* nine times the load's W/L at nine times its current, so a balanced pair leaves STAGE1 at the
* load's gate voltage and OUT can still reach 0.3 V
* kept at 1 um, because nine 15/5 units put 1.4 pF on STAGE1 and cut the phase margin to 33 deg at ff_hot
* the threshold difference between the two lengths costs under 0.3 mV of offset
xmdrive OUT STAGE1 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=27 l=1 nf=9 ad=4.35 as=4.35 pd=32.9 ps=32.9
* nine units rather than ten, because the higher drain voltage adds about 3 % and ten broke the 120 uA budget
xmsource OUT VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9

* miller compensation
* about 10 kohm, which brings the zero down near the unity-gain frequency, where it makes up the
* phase lost to the mirror pole (about 35 MHz with the 15/5 load)
xrnull STAGE1 COMP VSSA sky130_fd_pr__res_high_po w=0.69 l=20
* 0.45 pF keeps the loop above 20 MHz at ss_cold, where the bias falls to about 6 uA
* bottom plate on OUT, the low-impedance side
xcc COMP OUT sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* power-down clamps
* the bias block takes VBP to VDDA, so every pmos on VBP is off
* 1/0.5 discharges OUT within a few ns and adds little leakage while awake
xmclampout OUT ENAB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STAGE1 goes to VDDA rather than VSSA, so the drive holds OUT low asleep and is already
* conducting when the buffer wakes. Released with the drive off, OUT overshot HOLD by 0.4 V.
* 1/0.5 lifts STAGE1 within a few ns and carries only leakage once the footswitch is open
xmclampgate STAGE1 ENA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* with STAGE1 at VDDA the input pair conducts backwards into the loads, about 100 uA, so a
* footswitch opens their common source asleep
* 8/0.5 drops 5 to 8 mV, which lifts STAGE1's balance point and moves the offset by under 0.2 mV
xmfoot LOADS ENA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends watrail_buffer

* watrail_buffer
.subckt watrail_buffer INP INN OUT VBP ENA ENAB VDDA VSSA

* tail
* two units of the 4/2 bias diode for 20 uA
xmtail TAIL VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input pair
* 30 um^2 a device holds the tail kickback on the 1 pF hold node under 3.5 %, and 20/1.5 gives the most gm for that area
* wells on TAIL to remove the body effect at the 0.4 V input
xminn MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xminp STAGE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* mirror load
* 4/1 at 10 uA runs near 0.2 V of overdrive, which xmdrive copies, so OUT can reach 0.3 V
xmload1 MIRROR MIRROR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload2 STAGE1 MIRROR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage
* nine load devices at nine times their current, so a balanced pair leaves STAGE1 at its own gate voltage
xmdrive OUT STAGE1 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
* nine units rather than ten, because the higher drain voltage adds about 3 % and ten broke the 120 uA budget
xmsource OUT VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9

* miller compensation
* about 5.2 kohm, a little above (1 + Cpad/Cc)/gm of xmdrive, so the zero sits just below the output pole and adds phase at ff_hot
xrnull STAGE1 COMP VSSA sky130_fd_pr__res_high_po w=0.69 l=10
* 0.45 pF keeps the loop above 20 MHz at ss_cold, where the bias falls to about 6 uA
* bottom plate on OUT, the low-impedance side
xcc COMP OUT sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* power-down clamps
* ENA is not needed inside, because the bias block takes VBP to VDDA and every pmos is then off
* 1/0.5 discharges OUT and STAGE1 within a few ns and adds little leakage while awake
xmclampout OUT ENAB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclampgate STAGE1 ENAB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends watrail_buffer

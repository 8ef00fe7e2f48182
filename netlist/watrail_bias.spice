* watrail_bias
.subckt watrail_bias ENA ENAB VBP VBN VDDA VSSA

* pmos mirror
* 4/2, the buffer's own mirror unit, so every buffer unit copies the reference 1:1
xmp1 pa VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 pb VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* branch switches
* 2/0.5 keeps both mirror devices saturated at ss_cold
xsa VBP ENAB pa VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb VBN ENAB pb VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos pair, K = 4
* wide 32/1 units sit close to weak inversion, where the current goes as 1/R rather than
* 1/R^2. This keeps the high-resistor cold corner above 6 uA.
xmn1 VBN VBN VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmn2a VBP VBN ns VSSA sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmn2b VBP VBN ns VSSA sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmn2c VBP VBN ns VSSA sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmn2d VBP VBN ns VSSA sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* source resistor
* about 5.8 kohm, trimmed by length for 10 uA in the buffer's mirror at tt
xrs ns VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=49.5

* power-down clamps
* 1/0.5 is ample, because the clamps carry no current once the branches are open
xpu VBP ENA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd VBN ENAB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up sense
* two 0.42/20 loads with their gates on VBN. They pull sense up hard on a dead loop
* and draw 0.2 to 0.5 uA once VBN is up.
xsl1 sm VBN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl2 sl VBN sm VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum switch, it only carries the load current
xss sense ENAB sl VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 8/1 mirrors about 2.5 uA, several times the load current, so sense sits below 15 mV
xsn sense VBN VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* keeps sense low in power-down
xsc sense ENAB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up injector
* 0.42/10 sinks 7 to 10 uA, about the reference current. The 1/1 it replaces sank over 100 uA
* until sense fell and pulled VBP 1 V past its operating point.
xinj VBP sense ij VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis ij ENA VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends watrail_bias

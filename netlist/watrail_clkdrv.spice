* watrail_clkdrv
.subckt watrail_clkdrv CKIN CKREL ENIN VDDD VDDA VSSA PHI PHIB ENA ENAB

* release inverter
* minimum 1.8 V pair, it drives only two nor inputs
* relb is high in power-down, and the off nmos leaks only about 10 pA at ff_hot
xm1 relb CKREL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 relb CKREL VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* nor of ckin and not ckrel
* pmos at four times the nmos drive for the two in series
* relb is on the top pmos, so ckin toggling in power-down moves no charge from VDDD
xm3 clkb CKIN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm4 clkb relb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* off in power-down, where a 3.36/0.15 pmos leaked 59 nA at ff_hot; l=0.25 leaks a few pA, and the width grows with the length to hold the edge
xm5 norint relb VDDD VDDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.25 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xm6 clkb CKIN norint VDDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* clock true phase
* drives one shifter gate, sized for a sharp edge into it
* clk is high in power-down, and the off nmos leaks about 30 pA at ff_hot
xm7 clk clkb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8 clk clkb VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* clock shifter
* 2/0.5 pull-downs against 0.42/2 pmos win with 1.62 V on the gate against 3.6 V
xm9 clkhb clk VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 clkh clkb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11 clkhb clkh VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 clkh clkhb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos latch half
* small cross-coupled pair holds both nodes at the rails when VDDD is off, else the buffer sees a mid level and draws tens of uA
xm13 clkhb clkh VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 clkh clkhb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock buffer
* taper of about three from the light shifter node, PHI and PHIB both come from clkh
* every stage from ck2 on is 2.9 times the one-sampler driver's, for two 44/0.5 switches and
* their dummies, and ck0 and ck1 grow by 1.3 and 1.7 to keep the taper
xm15 ck0 clkh VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1.3 l=0.5 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xm16 ck0 clkh VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=0.5 nf=1 ad=0.9425 as=0.9425 pd=7.08 ps=7.08
xm17 ck1 ck0 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=6.75 l=0.5 nf=1 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
xm18 ck1 ck0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=17 l=0.5 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16
* strong last stage so that the split sees a fast edge and the skew does not track the input slope
xm19 ck2 ck1 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40.5 l=0.5 nf=6 ad=5.8725 as=7.83 pd=42.24 ps=56.32
xm20 ck2 ck1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=101.5 l=0.5 nf=12 ad=14.7175 as=17.1704 pd=104.98 ps=122.477

* phi branch, pass gate held on
* stands in for one inverter delay, sized with the phib inverter for 0 to +15 ps
xm21 ck2 VDDA ckp VSSA sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm22 ck2 VSSA ckp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=78.25 l=0.5 nf=8 ad=11.3462 as=14.1828 pd=80.57 ps=100.713

* phib branch
* nmos sets the lag at the hold edge, pmos the lag at the track edge
* nmos at 33 um to hold the lag once drawn. The extracted wiring slows ckn more than ckp,
* and 30.5 um gave 14.1 ps at tt and 16.5 ps at ff_hot.
xm23 ckn ck2 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=33 l=0.5 nf=4 ad=4.785 as=7.1775 pd=34.16 ps=51.24
xm24 ckn ck2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=121.75 l=0.5 nf=14 ad=17.6537 as=20.1757 pd=125.81 ps=143.783

* inner alignment
* weak cross-coupled pair, about a tenth of the branches
xm25 ckn ckp VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=3.77 l=0.5 nf=1 ad=1.0933 as=1.0933 pd=8.12 ps=8.12
xm26 ckn ckp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=9.25 l=0.5 nf=1 ad=2.6825 as=2.6825 pd=19.08 ps=19.08
xm27 ckp ckn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=3.77 l=0.5 nf=1 ad=1.0933 as=1.0933 pd=8.12 ps=8.12
xm28 ckp ckn VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=9.25 l=0.5 nf=1 ad=2.6825 as=2.6825 pd=19.08 ps=19.08

* phi driver
* about 95 to 145 ps edges into both samplers' 44/0.5 switch gates and pmos dummies
* pull-down at 84 um, a little over 2.9 times: PHIB lag 5.5 to 10.6 ps at the corners, 4.2 to 11.2 ps at the crossings
xm29 PHI ckp VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=84 l=0.5 nf=10 ad=12.18 as=14.616 pd=86.9 ps=104.28
xm30 PHI ckp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=188.5 l=0.5 nf=20 ad=27.3325 as=30.0658 pd=194.3 ps=213.73

* phib driver
* smaller than the phi driver because the sampler pmos stays out of inversion and loads PHIB less
xm31 PHIB ckn VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=49.25 l=0.5 nf=6 ad=7.1412 as=9.5217 pd=50.99 ps=67.9867
xm32 PHIB ckn VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=150.75 l=0.5 nf=16 ad=21.8587 as=24.5911 pd=155.39 ps=174.814

* output alignment
* a fifth of the drivers, it pulls the two crossings together and halves the spread over corners
xm33 PHIB PHI VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xm34 PHIB PHI VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=37.75 l=0.5 nf=4 ad=5.4737 as=8.2106 pd=38.91 ps=58.365
xm35 PHI PHIB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xm36 PHI PHIB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=37.75 l=0.5 nf=4 ad=5.4737 as=8.2106 pd=38.91 ps=58.365

* enable input buffer
* minimum 1.8 V pairs, they load ENIN with one gate and give both shifter phases
* in power-down enb is high and en low, so only the first nmos and the second pmos are off
xm37 enb ENIN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm38 enb ENIN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm39 en enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off in power-down, where a 0.84/0.15 pmos leaked 37 nA at ff_hot; l=0.25 leaks a few pA, and the width grows with the length to hold the edge
xm40 en enb VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* enable shifter
* same contention sizing as the clock shifter
xm41 enhb en VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm42 enh enb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm43 enhb enh VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm44 enh enhb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off-state keeper
* gated pull-down on enh, no static current in either driven state
xm45 enh enhb VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two 0.42/20 in series pull enhb up when nothing drives, under 1 uA and only while ENA is high
xm46 enhb VSSA ekp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm47 ekp VSSA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable buffer
* taper of about three up to ENAB
xm48 en1 enh VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm49 en1 enh VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm50 en2 en1 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm51 en2 en1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drives 0.3 pF of switch gates and the ENA driver
xm52 ENAB en2 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm53 ENAB en2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* ena driver
* footswitch and power-down gates, about 1.7 pF, reaches 90 % about 3 ns after ENIN at ss_cold
xm54 ENA ENAB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm55 ENA ENAB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

.ends watrail_clkdrv

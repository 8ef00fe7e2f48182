# Switch charge residual growing with VDDA and cold

The pedestal at ff, 3.6 V, -40 C read 9.3 mV nominal, against 5.2 mV at tt. The nominal pedestal rose about 5.3 mV/V with VDDA and grew as it got colder. With PHI falling in about 120 ps, the 40/0.5 switch's channel charge split unevenly, most of it going to MID, which has four times the capacitance of HOLD, while the half-size dummy still took back a full half from HOLD. The residual is a fixed share of the channel charge, which grows with VDDA less the threshold.

The pass-gate NMOS is now 20/0.5 and its dummy 10/0.5, so the channel charge and the residual are halved, and the track bandwidth is still 1.64 GHz at tt and 1.02 GHz at ss, 3.0 V, 85 C with a 1.98 V rail. The nominal pedestal reads 1.9 to 3.7 mV over the three corners and the crossings at -40 C and 85 C (`signoff sim signoff/watrail.toml pedestal --samples 0`).

The switch was later widened again to 24/0.5, with a 12/0.5 dummy, because the extracted track bandwidth fell under 1 GHz at ss, 3.0 V, 85 C (see the note on the bandwidth at that crossing).

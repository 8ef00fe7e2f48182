# Rail tone coupled into the floating hold node

The first sampler tied the n-wells of the pass-gate PMOS and its dummy to RAIL. The alias benches then read every held sample about 6 % low (alias100m at tt: end-of-hold fit -0.52 dB, whole fit -0.91 dB; alias1g: -0.49 dB and -1.01 dB). The DC pedestal runs showed no gain error, because the loss needs a tone on the rail during hold.

The cause is the p+ junctions on HOLD inside the RAIL well, about 1.8 % of the hold capacitance. The held charge is set against the instantaneous rail at the hold edge, so the hold-node average during hold moves by that share of the rail's deviation, which is four times the sampled deviation at MID.

Wells on HOLD removed the loss (alias1g -0.02 dB at the end of hold) but raised the pedestal to +66 mV at tt, because the gate-to-bulk capacitance of the switch PMOS then couples the full PHIB swing onto HOLD, and the half-size dummy cancels only half of it.

The wells now sit on MID. No p+ diffusion on MID or HOLD is in a VDDA well, so RAIL still cannot back-power VDDA, the gate-to-bulk charge goes to the low-impedance divider node, and the junctions on HOLD see only the sampled deviation. C2 was trimmed from 30.4 um to 29.4 um square because the junctions left the C1 side. At tt the pedestal is 5.2 mV nominal, alias100m reads -0.54 dB and alias1g -0.62 dB.

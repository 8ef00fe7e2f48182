# Held value drifting under a 1 GHz rail tone

With a 1 GHz, 50 mV tone on the rail, HOLD rose by 0.8 to 2.3 mV over each hold in alias1g at tt, against 0.08 mV with a DC rail. The end-of-hold fit read 0.2344 of the rail where the start-of-hold fit read 0.2279, so the end-of-hold figure was flattered.

A run of the macro alone (tone on, CKIN at 0.9999 MHz, clock released) split the move in two. About 0.1 mV came in the first 50 ns as MID recovered from the switch's charge at the hold edge and coupled onto HOLD through the p+ junctions of the pass-gate PMOS and its dummy, which sat in a well on MID. The rest was a steady ramp of 1.6 mV/us at a 25 ps step, 0.3 mV/us at 5 ps and 0.14 mV/us at 2 ps. Its size follows the time step, so it is an integration error, and it disappears when the same wells are tied to an ideal quiet node (under 0.02 mV a hold at 25 ps). The error comes from the p+ junctions on HOLD whose well carries the rail tone at the hold-mode ratio of the divider.

The wells now sit on a node filtered from RAIL by 100 kohm and 0.3 pF (xrwell, xcwell), quiet from 5 MHz up and never on VDDA, so RAIL still cannot back-power VDDA. The pass-gate PMOS shrank from 40/0.5 to 4/0.5 and its dummy to 2/0.5, because at a 0.4 to 0.5 V input the PMOS never conducts and its junctions and gate-to-well charge only couple noise. C2 was trimmed from 29.4 um to 30.2 um square for the junctions that left MID. alias1g at tt now reads a largest move of -0.034 mV over one hold, a start-of-hold fit of +0.13 dB and an end-of-hold fit of +0.14 dB against the ac gain (`signoff sim signoff/watrail.toml alias1g --corner tt`).

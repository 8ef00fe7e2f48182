# HOLD moving in hold after a rail step

Measured from 1 ns after PHI falls, the project row `hold_coupling_step` read 6.23 % at tt on the 24/0.5 switch, 4/0.5 PMOS and 1 pF hold capacitor (holdstep bench, rail steps that end 2.5 ns before the hold edge), against 3.5 %. Two paths move the floating hold node. The buffer's input pair couples the tail's move onto HOLD during the first 20 ns of the hold (the kickback), and the PMOS well, which follows the rail through its 30 ns filter, couples onto HOLD through every p+ junction on HOLD and through HOLD's wiring near the well. The well has moved only about 8 % of a step when PHI falls, so the rest of its move lands on the held value.

The same bench split the 6.23 % at tt as follows.

| netlists | hold_coupling_step at tt |
|---|---|
| every block a schematic | 4.29 % |
| buffer and bias extracted, sampler a schematic | 4.70 % |
| sampler on the project's extraction | 5.51 % |
| sampler on signoff's extraction | 6.23 % |

Signoff's extraction gives the shorted PMOS dummy the p+ area of the whole HOLD net, so the well's junction on HOLD is counted about twice there. Holding the well still with a large capacitor in a schematic run of attempt 1 below took 0.5 % off the figure at tt and ff_hot, and left about 2 % to the kickback.

## Attempts

Each attempt trimmed C2 again for flatness and ran holdstep at tt, ss_cold and ff_hot. The schematic runs were made on a modified copy that was not kept.

| attempt | sampler | netlist | tt | ss_cold | ff_hot | pedestal_fast_cold |
|---|---|---|---|---|---|---|
| 1 | 1.5 pF (27.4 um), 36/0.5 switch with two 9/0.5 halves, 1.68/0.5 PMOS with HOLD on its outer strips and two 0.42/0.5 halves | schematic | 2.42 % | 2.13 % | 2.77 % | |
| 2 | as 1, PMOS with HOLD on its shared centre strip | schematic | 2.31 % | 2.02 % | 2.66 % | |
| 2 | the same, drawn | signoff's extraction | 2.95 % | 2.65 % | 3.32 % | 19.8 mV |
| 3 | 1.8 pF (30 um), 30/0.5 switch with two 7.5/0.5 halves, PMOS as 2 | signoff's extraction | 2.51 % | 2.26 % | 2.83 % | 20.6 mV |

Attempt 2 met the row with 0.18 % to spare at ff_hot, and read 3.42 % at the fast, cold, high-supply crossing and 3.31 % at the fast, hot crossing with VDDA at 3.0 V and a 1.98 V rail (`signoff sim bench/crossings.toml holdstep`). On the drawn attempt 2 the buffer's extraction added 0.30 % at tt and ff_hot, the sampler's wiring 0.23 to 0.26 %, and signoff's doubled junction 0.1 %.

The hold capacitor then went to 30 um, the largest MIM the kit's generator draws. The compensation holds MID's capacitance in track at about four times C1, so MID keeps less of it in hold as Chold grows, and the pedestal moves negative. The switch was therefore kept narrower than Ron x Chold would ask. At 1.8 pF the nominal pedestal at ff, 3.6 V, -40 C and the track bandwidth at ss, 3.0 V, 85 C with a 1.98 V rail read as follows (schematic runs).

| switch at 1.8 pF | nominal pedestal | track bandwidth |
|---|---|---|
| 24/0.5 | -7.8 mV | 992 MHz |
| 30/0.5 | -8.8 mV | 1271 MHz |
| 36/0.5 | -9.7 mV | 1572 MHz |
| 43.2/0.5 | -10.8 mV | |

PHI and PHIB drivers one and a half times as strong moved the nominal pedestal at ff, -40 C from -8.9 to -11.3 mV, so the drivers were only retuned for the lag.

## Design as built

The switch is 30/0.5 in four 7.5 um fingers with HOLD on the outer and centre strips, its dummy two 7.5/0.5 halves, the PMOS 1.68/0.5 in two 0.84 um fingers around one HOLD strip, its dummy two 0.42/0.5 halves, and Chold 1.8 pF. The layout keeps HOLD's metal2 bar 1.6 um from the well behind the MID bar, which brings HOLD to the well from 1.63 to 0.76 fF in the project's extraction. C2 is 22.24 um square and the PHI pull-down 27/0.5.

`signoff sim signoff/watrail.toml holdstep --corner tt,ss_cold,ff_hot` reads 2.51, 2.26 and 2.83 %. The cost is in the pedestal, whose 30-sample figure at ff, -40 C rose from 16.6 mV to about 20.6 mV, and in the track bandwidth at the hot, low-supply crossing, which fell from 1504 MHz on attempt 2 to 1173 MHz.

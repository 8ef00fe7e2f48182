# Crossings of the specification's ranges

The sign-off corners join slow silicon to a low supply and cold, and fast silicon to a high
supply and heat. `make crossings` runs the shortest bench of each block once at seven other
joins of the specification's ranges, outside CI, with the sampler, buffer and bias
extracted and one nominal run each (`--samples 0`). The crossings are defined in
`bench/crossings.toml`.

| crossing | process | VDDA (V) | temperature (C) | passives | rail (V) | VDDD (V) | GRAIL (V) |
|---|---|---|---|---|---|---|---|
| ss_hot_low_supply | ss | 3.0 | 85 | high | 1.98 | 1.62 | 0.15 |
| ff_hot_low_supply_low_rail | ff | 3.0 | 85 | low | 1.62 | 1.62 | 0 |
| ff_hot_low_supply_high_rail | ff | 3.0 | 85 | low | 1.98 | 1.98 | 0.15 |
| ff_cold_high_supply | ff | 3.6 | -40 | low | 1.98 | 1.98 | 0.15 |
| ss_cold_high_supply | ss | 3.6 | -40 | high | 1.98 | 1.62 | 0.15 |
| ss_passives_low | ss | 3.0 | -40 | low | 1.62 | 1.62 | 0 |
| ff_passives_high | ff | 3.6 | 85 | high | 1.98 | 1.98 | 0.15 |

GRAIL sits at 0.15 V with the highest rail, where MIDG is at its highest (0.57 V), and at
0 V with the lowest. `make crossings` now also runs the ground channel's shortest benches,
groundbw and groundbw_project, and the wakeup, pedestal and powerdown benches carry both
channels.

## Results

The figures below come from one `make crossings` run of the one-channel design, with the
1.8 pF sampler, the 30/0.5 switch and the redrawn buffer. Every binding row was met at every
crossing. The crossings have not yet been run to the end on the two-channel design: a run
started beside its second CI had finished trackbw, holdstep, wakeup, driver, bufloop,
biasstart and powerdown, but not the other benches, when this record was written, and it
prints its figures only at the end. The driver bench alone was run at every crossing on the
two-channel design and gave a PHIB lag of 4.2 to 11.2 ps
(`signoff sim bench/crossings.toml driver --samples 0`).

| crossing | track bandwidth (MHz) | divider flatness (dB) | hold coupling, steps (%) | buffer phase margin (deg) | bias current (uA) | PHIB lag (ps) | ENA rise (ns) | OUT over HOLD at wake-up (mV) | VBP undershoot (V) | pedestal, nominal (mV) | power-down (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low_supply | 1172 | +0.014 | 2.20 | 81.9 | 10.1 | 6.0 | 4.05 | 20.7 | 0.045 | -1.58 | 4.4 |
| ff_hot_low_supply_low_rail | 1734 | -0.066 | 2.76 | 70.3 | 13.5 | 8.0 | 3.26 | 29.3 | 0.034 | -4.51 | 17.9 |
| ff_hot_low_supply_high_rail | 1652 | -0.064 | 2.78 | 70.1 | 13.5 | 7.9 | 3.20 | 35.8 | 0.034 | -4.22 | 20.0 |
| ff_cold_high_supply | 4799 | -0.022 | 2.89 | 74.1 | 9.7 | 11.9 | 2.47 | 33.5 | 0.274 | -9.59 | 0.38 |
| ss_cold_high_supply | 2676 | +0.052 | 2.28 | 86.7 | 7.7 | 11.2 | 3.15 | 27.3 | 0.248 | -6.12 | 0.38 |
| ss_passives_low | 2695 | -0.049 | 2.90 | 73.1 | 9.5 | 7.3 | 3.15 | 22.7 | 0.131 | -5.15 | 0.35 |
| ff_passives_high | 1676 | +0.043 | 2.19 | 83.1 | 10.4 | 10.6 | 3.20 | 22.6 | 0.166 | -5.02 | 21.0 |

The track bandwidth is the trackbw bench's, on signoff's extraction of the sampler, with
RAIL taken against the bench's ground rather than VSSA, which reads it high, and the
divider flatness trackbw_project's, on the project's extraction of every drawn block. The
PHIB lag is at the crossing's own VDDA, and the ENA rise is the slower of the runs at 3.0
and 3.6 V. The limits are those of the sign-off rows: track bandwidth at least 400 MHz
(1000 MHz stretch), flatness within ±0.1 dB, hold coupling after rail steps at most 3.5 %,
phase margin at least 60 deg, bias current at least 4 uA, PHIB lag 0 to 15 ps, ENA within
10 ns, OUT over HOLD at wake-up at most 50 mV, VBP at most 0.3 V below its settled level,
pedestal within ±25 mV with mismatch, and power-down at most 100 nA. The driver bench's
worst ENA rise over the crossings and both supplies is the 4.05 ns above. VBP's undershoot
at ff_cold_high_supply (0.274 V) is the figure nearest its limit.

## Misses and mends

The first run put the track bandwidth at ss_hot_low_supply at 973.5 MHz, under the
1000 MHz stretch figure. The pass-gate NMOS was widened from 20/0.5 to 24/0.5, which
gave 1165 MHz there, and the crossing is kept in `signoff/watrail.toml` as the project row
`track_bandwidth_hot_low_supply`. `doc/failures/` holds the note. The 1.8 pF sampler's
30/0.5 switch gives 1172 MHz there. The pedestal at the fast, high-supply, cold crossing,
the case that missed in the review of the first circuit, is a project row too
(`pedestal_fast_cold`, 30 samples, -19.7 mV in the `signoff sim` run of pedestal at the
three corners).

The crossings use one nominal run each, so the pedestal column is the mean error alone.
Nothing else missed.

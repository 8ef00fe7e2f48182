# Crossings of the specification's ranges

The sign-off corners join slow silicon to a low supply and cold, and fast silicon to a high
supply and heat. `make crossings` runs the shortest bench of each block once at seven other
joins of the specification's ranges, outside CI, with the sampler, buffer and bias
extracted and one nominal run each (`--samples 0`). The crossings are defined in
`bench/crossings.toml`.

| crossing | process | VDDA (V) | temperature (C) | passives | rail (V) | VDDD (V) |
|---|---|---|---|---|---|---|
| ss_hot_low_supply | ss | 3.0 | 85 | high | 1.98 | 1.62 |
| ff_hot_low_supply_low_rail | ff | 3.0 | 85 | low | 1.62 | 1.62 |
| ff_hot_low_supply_high_rail | ff | 3.0 | 85 | low | 1.98 | 1.98 |
| ff_cold_high_supply | ff | 3.6 | -40 | low | 1.98 | 1.98 |
| ss_cold_high_supply | ss | 3.6 | -40 | high | 1.98 | 1.62 |
| ss_passives_low | ss | 3.0 | -40 | low | 1.62 | 1.62 |
| ff_passives_high | ff | 3.6 | 85 | high | 1.98 | 1.98 |

## Results

All figures below come from one `make crossings` run of the design as committed. Every
binding row is met at every crossing.

| crossing | track bandwidth (MHz) | divider flatness (dB) | buffer phase margin (deg) | bias current (uA) | PHIB lag (ps) | ENA rise (ns) | pedestal, nominal (mV) | power-down (nA) |
|---|---|---|---|---|---|---|---|---|
| ss_hot_low_supply | 1165 | +0.027 | 84.1 | 10.1 | 6.3 | 4.05 | 2.65 | 4.5 |
| ff_hot_low_supply_low_rail | 1656 | -0.057 | 72.7 | 13.5 | 8.1 | 3.26 | 2.53 | 17.5 |
| ff_hot_low_supply_high_rail | 1590 | -0.053 | 72.6 | 13.5 | 8.4 | 3.20 | 2.46 | 19.7 |
| ff_cold_high_supply | 2866 | -0.025 | 76.6 | 9.7 | 11.9 | 2.07 | 4.13 | 0.39 |
| ss_cold_high_supply | 2178 | +0.053 | 88.9 | 7.7 | 11.5 | 2.63 | 3.54 | 0.39 |
| ss_passives_low | 2262 | -0.057 | 75.6 | 9.5 | 8.2 | 3.15 | 2.69 | 0.36 |
| ff_passives_high | 1586 | +0.056 | 85.2 | 10.4 | 10.5 | 2.71 | 3.47 | 20.6 |

The limits are those of the sign-off rows: track bandwidth at least 400 MHz (1000 MHz
stretch), flatness within ±0.1 dB, phase margin at least 60 deg, bias current at least
4 uA, PHIB lag 0 to 15 ps, ENA within 10 ns, pedestal within ±25 mV with mismatch, and
power-down at most 100 nA. The driver bench also runs each crossing at VDDA of 3.0 and
3.6 V, and its worst ENA rise there is the 4.05 ns above.

## Misses and mends

The first run put the track bandwidth at ss_hot_low_supply at 973.5 MHz, under the
1000 MHz stretch figure. The pass-gate NMOS was widened from 20/0.5 to 24/0.5, which
gives 1165 MHz there, and the crossing is kept in `signoff/watrail.toml` as the project row
`track_bandwidth_hot_low_supply`. `doc/failures/` holds the note. The pedestal at the
fast, high-supply, cold crossing, the case that missed in the review of the first circuit,
is a project row too (`pedestal_fast_cold`, 30 samples, 16.6 mV in the whole sign-off run).

The crossings use one nominal run each, so the pedestal column is the mean error alone.
Nothing else missed.

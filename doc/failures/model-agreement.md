# Model against the transistors

The model bench compares the 100 kHz alias of a 50 mV, 400 MHz rail tone from the model with that of the transistors (`signoff sim signoff/watrail.toml model --corner X`). The row model_agreement holds the error within ±0.5 dB, and the project row model_agreement_tight within ±0.2 dB, at every corner. Five versions of the model were run, and the last two meet both rows.

| version | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|
| first cut | −0.261 | −0.193 | −0.197 |
| aperture mean fixed, MID and HOLD share charge | −0.461 (tt only) | | |
| pedestal following HOLD | −0.385 | −0.307 | −0.467 |
| the same model, supplies through their package impedance | −0.577 (tt only) | | |
| kickback, feedthrough split between MID and the well, asleep at RAIL | +0.055 | +0.084 | +0.192 |
| HOLD at its held level in the hold-mode AC runs, track pole fitted from 100 MHz to 2 GHz | +0.070 | +0.085 | +0.129 |

## Reading low

The first cut divided HOLD's integral over the aperture by t_aperture_s, while the model's 10 ps steps ran past it (13 steps for 125 ps at tt). Every held value, DC level included, read 3.6 to 4.5 % high, which hid a larger shortfall in the model. The sequencer bench found it as a held value 16 mV above a quarter of the rail. The mean now divides by the time it ran.

The divider was then given its two states. With the switch open, C2 no longer counts the hold capacitor, so MID carries the rail at 0.354 of its swing above the divider's corner (an AC run in hold, `ratio_hold`), and when the switch closes MID and HOLD share their charge before MID recovers with the divider's time constant. That lifted the model by about 0.1 dB.

The switch's channel charge follows its gate drive, so the pedestal changes with the held level. model_hold.sp samples a second level after its rail step, and the slope (0.003 to 0.013) lifted the model by another 0.03 to 0.08 dB.

When the harnesses moved VSSA onto its package impedance, the transistors read 0.6 % higher and the model 1.6 % lower at tt. The model's loss came from its parameter decks, which read the track response against node 0 (`doc/failures/model-parameter-decks.md`).

## The missing terms

The shortfall had two causes. The buffer's input pair moves charge onto the floating HOLD as OUT settles onto it, so the held alias grows by about 3 % within 20 ns of the hold edge (at tt from 0.2466 of the tone 1 ns after the edge to 0.2535, in a transistor run of bench/model_alias.sp with HOLD saved), and the model had no term for it. Its single feedthrough (2.5 % at tt) was measured 100 to 200 ns after a rail step in hold, when about 89 % of HOLD's move comes through the sampler's filtered well, which barely moves at 400 MHz. Applied to MID's 400 MHz swing in hold, that figure takes 0.18 dB off the model's alias at tt (an Icarus run with feedthrough_mid at 2.52 % and no well path).

The model now has a kickback term, taken from the holdstep bench, and two feedthrough paths, from MID and from a well node that follows RAIL through its filter. Asleep it holds MID and HOLD at RAIL as the transistors do. That version read +0.055, +0.084 and +0.192 dB (`signoff sim signoff/watrail.toml model --corner tt` and `--corner ss_cold,ff_hot`), inside ±0.2 dB but with 8 mdB to spare at ff_hot.

The hold-mode AC runs had left HOLD at the level that leakage sets, far from the held level, and the kickback taken from the holdstep bench depends on the well's coupling measured there. With HOLD held at its track level, and the track pole fitted over the sweep's band instead of read at its 3 dB point, the model reads +0.070, +0.085 and +0.129 dB (`signoff sim signoff/watrail.toml model --corner tt,ss_cold,ff_hot -j 2`).

## What remains

The model reads 0.07 to 0.13 dB high. Two causes were found with transistor runs that save HOLD, MID and the well, and Icarus runs of the model on altered parameter sets against the same transistor records.

- At 400 MHz the transistors' held value falls about 0.4 % below HOLD just before the edge, where the model raises it by its DC pedestal slope and the aperture mean, 1.2 % in all. With pedestal_slope set to 0 the model reads 0.085 dB lower at tt. The pedestal's dependence on the held level is measured at DC and may not hold for a sample taken on a fast edge.
- At ff_hot the holdstep bench gives a kickback of 4.20 %, while the same measurement on the 400 MHz waveform gives 3.35 % (3.28 % against 3.03 % at tt). A likely reason is that in holdstep the buffer is still settling from a step 5 ns before the edge, so the pair's imbalance differs from what HOLD − OUT shows. The difference is about 0.07 dB at ff_hot.

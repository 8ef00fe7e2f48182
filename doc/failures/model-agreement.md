# Model reading low against the transistors

The model bench compares the 100 kHz alias of a 50 mV, 400 MHz rail tone from the model with that of the transistors (`signoff sim signoff/watrail.toml model --corner X`). Three versions of the model were run at all three corners.

| version | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|
| first cut | −0.261 | −0.193 | −0.197 |
| aperture mean fixed, MID and HOLD share charge | −0.461 (tt only) | | |
| pedestal following HOLD | −0.385 | −0.307 | −0.467 |

The first cut divided HOLD's integral over the aperture by t_aperture_s, while the model's 10 ps steps ran past it (13 steps for 125 ps at tt). Every held value, DC level included, read 3.6 to 4.5 % high, which hid a larger shortfall in the model. The sequencer bench found it as a held value 16 mV above a quarter of the rail. The mean now divides by the time it ran.

The divider was then given its two states. With the switch open, C2 no longer counts the hold capacitor, so MID carries the rail at 0.354 of its swing above the divider's corner (an AC run in hold, `ratio_hold`), and when the switch closes MID and HOLD share their charge before MID recovers with the divider's time constant. That lifted the model by about 0.1 dB.

The switch's channel charge follows its gate drive, so the pedestal changes with the held level. model_hold.sp now samples a second level after its rail step, and the slope (0.003 to 0.013) lifts the model by another 0.03 to 0.08 dB.

The model still reads 0.31 to 0.47 dB low, inside the ±0.5 dB of the row but with little margin at ff_hot. An end-of-hold fit at tt puts the transistors' held samples at 0.252 of the tone, above both the track-mode gain at 400 MHz (0.2435) and the DC ratio, while the model holds 0.245. The cause of the remaining 3 % was not found. Candidates that were not tried are a sampling instant that moves with the signal as PHI falls through the switch's threshold, and the divider's own mismatch pole in hold.

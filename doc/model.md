# Real-number model

`rtl/watrail_model.sv` models the analog macro in SystemVerilog reals around the sequencer
`rtl/watrail_seq.sv`, with the sequencer's ports plus RAIL (a real input) and OUT (a real
output). It advances its equations every 10 ps. Its 16 analog values are read by name from
a file of `name = value` lines (parameter PARAMS, by default `watrail_model.params`), and
the model stops if one is missing. Every value comes from block simulations of the
transistors at the corner in question, and none is typed in.

## Equations

PHI is CKIN or not CK_RELEASE while EN_ANALOG is asserted, as in the clock driver.

| stage | equation |
|---|---|
| divider | C dMID/dt = C1 dRAIL/dt + (ratio_dc · RAIL − MID) / (R1 ‖ R2). While the switch conducts, C includes Chold, so C1/C = ratio_hf and the time constant is tau_divider_s. With the switch open, C1/C = ratio_hold and the time constant is tau_divider_s · ratio_hf / ratio_hold |
| track edge (PHI rises) | MID and HOLD share their charge: MID becomes (1 − k) MID + k HOLD, with k = 1 − ratio_hf / ratio_hold, Chold's part of C |
| track (PHI high) | HOLD follows MID through a single pole at f_track_hz |
| hold edge (PHI falls) | HOLD keeps tracking for t_aperture_s, and the held value is its mean over that time, plus pedestal_v + pedestal_slope · (mean − pedestal_at_v) |
| hold (PHI low) | HOLD moves at droop_v_per_s, plus feedthrough times each change of MID |
| buffer | OUT approaches buffer_gain · HOLD + buffer_offset_v through a single pole at f_buffer_hz, at no more than slew_v_per_s, from t_bias_s after EN_ANALOG |
| asleep (EN_ANALOG low) | HOLD equals MID and OUT is 0 V |

## Parameters

`bench/model_params.sh` runs three decks through the header and cells of the corner and
writes `watrail_model.params` in its own folder. `tools/watrail_params.py` takes the
values from the decks' waveforms.

| parameter | deck | measurement |
|---|---|---|
| ratio_dc | model_ac.sp | HOLD over RAIL at 1 kHz, awake and tracking |
| ratio_hf | model_ac.sp | HOLD over RAIL at 50 MHz |
| ratio_hold | model_ac.sp | MID over RAIL at 200 MHz with the clock released and CKIN low (hold) |
| f_track_hz | model_ac.sp | where HOLD over RAIL is 3 dB below ratio_hf |
| tau_divider_s | model_ac.sp | 1/(2π f) at the 3 dB corner of the impedance at MID, with RAIL quiet |
| buffer_gain | model_ac.sp | OUT over HOLD at 100 kHz |
| pedestal_v | model_hold.sp | HOLD 100 to 200 ns after the hold edge less HOLD in the last 10 ns of track, the droop taken out, DC rail, clock released |
| pedestal_at_v | model_hold.sp | HOLD in the last 10 ns of that track |
| pedestal_slope | model_hold.sp | change of the pedestal between that hold edge and the next, after a 50 mV rail step, over the change of HOLD |
| droop_v_per_s | model_hold.sp | slope of HOLD in the same hold, fitted from 150 ns after the edge to 50 ns before the rail step |
| feedthrough | model_hold.sp | change of HOLD over the change of MID across a 50 mV rail step in hold, the droop taken out |
| buffer_offset_v | model_hold.sp | mean of OUT − buffer_gain · HOLD in hold |
| t_aperture_s | model_hold.sp | PHI 90 % to 10 % fall time at the hold edge |
| f_buffer_hz | model_buffer.sp | 1/(2π τ), with τ the 10 % to 90 % time of a 10 mV step over ln 9, buffer and bias alone with 1 pF on each side |
| slew_v_per_s | model_buffer.sp | the lower of the steepest rise and fall of OUT on a step between 0.2 and 0.7 V |
| t_bias_s | model_buffer.sp | from ENA to the last time the bias copy current is more than 5 % from its final value |

The values below come from the three runs of `signoff sim signoff/watrail.toml model
--corner X -j 1` (X being tt, ss_cold and ff_hot) on the design as committed, with the
sampler, buffer and bias extracted.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| ratio_dc | 0.24994 | 0.24990 | 0.24999 |
| ratio_hf | 0.24991 | 0.25121 | 0.24866 |
| ratio_hold | 0.35404 | 0.35482 | 0.35315 |
| tau_divider_s (ns) | 15.18 | 18.72 | 11.91 |
| f_track_hz (MHz) | 1854 | 1868 | 1926 |
| t_aperture_s (ps) | 125 | 115 | 134 |
| pedestal_v (mV) | 2.08 | 1.21 | 3.14 |
| pedestal_at_v (V) | 0.4508 | 0.4062 | 0.4955 |
| pedestal_slope | 0.0085 | 0.0134 | 0.0035 |
| droop_v_per_s (V/s) | 2.6 | 1.6 | −10.0 |
| feedthrough (%) | 2.52 | 2.33 | 2.70 |
| buffer_gain | 0.99961 | 0.99958 | 0.99966 |
| buffer_offset_v (mV) | 0.25 | 0.39 | 0.04 |
| f_buffer_hz (MHz) | 34.1 | 24.6 | 45.5 |
| slew_v_per_s (V/us) | 48.5 | 43.7 | 52.1 |
| t_bias_s (ns) | 97.7 | 105.6 | 89.5 |

## Agreement with the transistors

The `model` bench (`bench/model.sh`) runs the parameter script, then the model in Icarus
(`bench/model_tb.sv`, with the harness's timing) and the transistors (`bench/model_alias.sp`,
at steps of at most 50 ps), each with a 50 mV, 400 MHz tone on RAIL at the corner's rail
voltage and CKIN at 0.99975 MHz with 50 ns high. The 100 kHz alias is fitted to each OUT
waveform over whole periods from the hold that READY follows, by the fit of the alias1g
bench (`tools/watrail_meas.py agreement`). The row model_agreement holds
error_db = 20 log10(model / transistors) within ±0.5 dB at every corner.

| corner | model (mV) | transistors (mV) | error_db |
|---|---|---|---|
| tt | 11.354 | 11.868 | −0.385 |
| ss_cold | 11.593 | 12.010 | −0.307 |
| ff_hot | 11.166 | 11.783 | −0.467 |

Each corner's run takes about 4 to 5 minutes on one thread, of which the transistor run
takes about 150 s and the three parameter decks about 90 s.

The model reads 0.31 to 0.47 dB low, inside the row but with little margin at ff_hot.
`doc/failures/model-agreement.md` gives the three versions of the model that were run and
what each changed. The held samples of the transistors come out at about 0.252 of a 400 MHz
tone at tt, above the small-signal track-mode gain there (0.2435), and the model does not
reproduce that last 3 %.

## Aliased gain against frequency

`make model-sweep` runs `bench/model_records.toml` at tt. It runs the parameter script,
then the model at twelve tones and the transistors (`bench/model_alias.sp` at a step of a
40th of the tone's period, at most 50 ps) at four. Each tone f is sampled at
(f − 100 kHz) / round(f / 1 MHz), so it aliases to exactly 100 kHz, and the gain is the
fitted 100 kHz amplitude over 12.5 mV. The figures below are from one `make model-sweep`
run of the design as committed.

| tone (MHz) | clock (MHz) | model (dB) | transistors (dB) | model − transistors (dB) |
|---|---|---|---|---|
| 10 | 0.990000 | −0.410 | | |
| 20 | 0.995000 | −0.649 | | |
| 50 | 0.998000 | −0.599 | | |
| 100 | 0.999000 | −0.617 | −0.289 | −0.328 |
| 200 | 0.999500 | −0.662 | | |
| 300 | 0.999667 | −0.726 | | |
| 400 | 0.999750 | −0.836 | −0.451 | −0.385 |
| 500 | 0.999800 | −0.959 | | |
| 700 | 0.999857 | −1.260 | | |
| 1000 | 0.999900 | −1.911 | −1.479 | −0.432 |
| 1400 | 0.999929 | −2.983 | | |
| 2000 | 0.999950 | −4.702 | −4.131 | −0.570 |

About −0.4 dB of the gain at low tones is the pad's share of the track time, because OUT
leaves the held value for 50 ns of each microsecond. The model reads 0.33 dB low at
100 MHz, and the gap grows with the tone to −0.57 dB at 2 GHz, which is outside the ±0.5 dB
that the model's row holds at 400 MHz. Above 1 GHz the model's aperture average takes a
sinc over 125 ps (0.9 dB at 2 GHz), so PHI's 90 % to 10 % fall time may overstate the
switch's aperture. Between 10 and 50 MHz the model shows a dip of about 0.2 dB. Its cause
was not examined, and no transistor point was run there.

![Aliased gain against the tone frequency at tt](model_sweep.png)

## Droop record

`make model-droop` runs the model at tt for 405 us with a droop on RAIL of 20 mV and 50 ns
(a raised cosine) every 10 us, and CKIN at 0.99975 MHz. Every tenth hold then lands 2.5 ns
later on the droop than the one before, so 40 droops sweep it in equivalent time. The rail is rebuilt from OUT
1 ns before each track edge, less the median of those values, over ratio_dc · buffer_gain,
and placed at the CKIN fall that started its hold. The figures are from one
`make model-droop` run of the design as committed.

| figure | input | rebuilt from OUT |
|---|---|---|
| depth | 20 mV | 19.67 mV |
| width at half depth | 25 ns | 25.00 ns |
| centre after the droop start | 25 ns | 24.87 ns |
| rms error within 50 ns of the centre | | 0.17 mV |
| rms of the flat part | | 0.037 mV |

Of the 403 holds after READY, 20 fall on the droop. The rebuilt waveform is within 0.40 mV
of the input shape at every point (computed from the record's rebuilt and input columns),
since the model's track pole and aperture are far too fast to blur a 50 ns droop.

![Droop rebuilt from OUT in equivalent time at tt](model_droop.png)

`make model-plots` draws both pictures from the records in `build/model/`.

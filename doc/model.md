# Real-number model

`rtl/watrail_model.sv` models the analog macro in SystemVerilog reals around the sequencer
`rtl/watrail_seq.sv`, with the sequencer's ports plus two real inputs and two real outputs.

| port | direction | meaning |
|---|---|---|
| RAIL | input | core supply rail, V |
| GRAIL | input | core ground rail, V |
| OUT | output | rail channel's pad |
| OUTG | output | ground channel's pad |

It advances its equations every 10 ps. Its 37 analog values are read by name from a file of
`name = value` lines (parameter PARAMS, by default `watrail_model.params`), and the model
stops if one is missing. Every value comes from block simulations of the transistors at the
corner in question, and none is typed in. Inner voltages (MID, HOLD, WELL and the ground
channel's MIDG, HOLDG, WELLG) are taken against VSSA, because the hold capacitors hold
against VSSA and VSSA bounces on its package inductance. OUT and OUTG are taken against the
pads' ground. The datasheet's readings follow from the two pads as ground = 2 (OUTG − OUT)
and core supply = RAIL − GRAIL = 6 OUT − 2 OUTG.

## Equations

PHI is CKIN or not CK_RELEASE, as in the clock driver, so it is high while the macro sleeps
and until the sequencer releases the clock.

| stage | equation |
|---|---|
| divider | C dMID/dt = C1 dRAIL/dt + (ratio_dc · RAIL − MID) / (R1 ‖ R2). While the switch conducts, C includes Chold, so C1/C = ratio_hf and the time constant is tau_divider_s. With the switch open, C1/C = ratio_hold and the time constant is tau_divider_s · ratio_hf / ratio_hold |
| well | WELL follows RAIL through a single pole at f_well_hz, asleep and awake |
| track edge (PHI rises) | MID and HOLD share their charge: MID becomes (1 − k) MID + k HOLD, with k = 1 − ratio_hf / ratio_hold, Chold's part of C |
| track (PHI high) | HOLD follows MID through a single pole at f_track_hz |
| hold edge (PHI falls) | HOLD keeps tracking for t_aperture_s, and the held value is its mean over that time, plus pedestal_v + pedestal_slope · (mean − pedestal_at_v) |
| hold (PHI low) | dHOLD = droop_v_per_s · dt + feedthrough_mid · dMID + feedthrough_well · dWELL + kickback · d(OUT − HOLD) |
| buffer | OUT approaches buffer_gain · HOLD + buffer_offset_v through a single pole at f_buffer_hz, at no more than slew_v_per_s, from t_bias_s after EN_ANALOG |
| asleep (EN_ANALOG low) | MID and HOLD equal RAIL (footswitch open, PHI high) and OUT is 0 V |

The kickback term is the charge that the buffer's input pair moves onto HOLD as its
imbalance settles. Over a hold in which OUT settles onto HOLD, it moves HOLD by
kickback · (HOLD − OUT at the hold edge), with the buffer's own settling (a few to 20 ns).
The term acts on the change of OUT − HOLD from the step before, so it starts from the
imbalance before the pedestal, which model_hold.sp measures with its own kickback already
in it. Where OUT follows HOLD the term is zero, and where OUT stands still it divides the
other moves by 1 + kickback.

On waking, the footswitch closes with PHI still high, so MID and HOLD fall together from
RAIL with the divider's time constant, and OUT stays at 0 V until t_bias_s.

### Ground channel

The ground channel is a copy of the rail channel on the same PHI, whose divider has a second
input. Its three legs from MIDG (to RAIL, GRAIL and VSSA) share one time constant, so MIDG is
RAIL/4 + GRAIL/2 at every frequency. Each stage takes the rail channel's equation with the
ground channel's own values. The aperture, the buffer's pole and slew and the bias start are
shared, because both samplers switch on one PHI and both buffers are one cell on one bias with
the same load.

| stage | equation |
|---|---|
| divider | C dMIDG/dt = Cr dRAIL/dt + Cg dGRAIL/dt + (ground_rail_dc · RAIL + ground_grail_dc · GRAIL − MIDG) / R, with R the three legs' resistors in parallel. While the switch conducts, Cr/C = ground_rail_hf, Cg/C = ground_grail_hf and RC = ground_tau_divider_s. With the switch open, Cr/C = ground_rail_hold, Cg/C = ground_grail_hold and RC = ground_tau_divider_s · ground_grail_hf / ground_grail_hold |
| well | WELLG follows RAIL through a single pole at ground_f_well_hz |
| track edge | MIDG becomes (1 − k) MIDG + k HOLDG, with k = 1 − ground_grail_hf / ground_grail_hold |
| track | HOLDG follows MIDG through a single pole at ground_f_track_hz |
| hold edge | the mean of HOLDG over t_aperture_s, plus ground_pedestal_v + ground_pedestal_slope · (mean − ground_pedestal_at_v) |
| hold | dHOLDG = ground_droop_v_per_s · dt + ground_feedthrough_mid · dMIDG + ground_feedthrough_well · dWELLG + ground_kickback · d(OUTG − HOLDG) |
| buffer | OUTG approaches ground_buffer_gain · HOLDG + ground_buffer_offset_v through a single pole at f_buffer_hz, at no more than slew_v_per_s, from t_bias_s after EN_ANALOG |
| asleep | MIDG and HOLDG equal RAIL (both footswitches open, PHI high) and OUTG is 0 V |

GRAIL's ratios set the charge share and the hold-mode time constant, because they are the
larger pair. Taken from RAIL's ratios instead, ground_rail_hf / ground_rail_hold is 0.04 to
0.08 % lower than ground_grail_hf / ground_grail_hold at the three corners.

## Parameters

`bench/model_params.sh` runs four decks through the header and cells of the corner and
writes `watrail_model.params` in its own folder. Three are the model's own, and the fourth
is the holdstep bench of the hold_coupling_step row, to whose outputs the script adds the
ground channel's nodes. All four use the harnesses' supply network (VDDA and VDDD through
1 ohm and 0.5 nH, VSSA through 0.5 ohm and 0.5 nH). `tools/watrail_params.py measure` takes
the values from the decks' waveforms.

| parameter | deck | measurement |
|---|---|---|
| ratio_dc | model_ac.sp | HOLD over RAIL at 1 kHz, awake and tracking |
| ratio_hf | model_ac.sp | HOLD over RAIL at 50 MHz |
| ratio_hold | model_ac.sp | MID over RAIL at 200 MHz with the clock released and CKIN low (hold) |
| tau_divider_s | model_ac.sp | 1/(2π f) at the 3 dB corner of the impedance at MID, with RAIL quiet |
| f_track_hz | model_ac.sp | the single pole that fits HOLD over RAIL, over ratio_hf, best in dB from 100 MHz to 2 GHz |
| f_well_hz | model_ac.sp | 3 dB corner of WELL over RAIL |
| feedthrough_mid | model_ac.sp | real part of HOLD over MID at 1 MHz in hold, with a current driven into MID and RAIL quiet |
| feedthrough_well | model_ac.sp | real part of HOLD over WELL at 1 MHz in hold, with a current driven into the well and RAIL quiet |
| buffer_gain | model_ac.sp | OUT over HOLD at 100 kHz |
| pedestal_v | model_hold.sp | HOLD 100 to 200 ns after the hold edge less HOLD in the last 10 ns of track, the droop taken out, DC rail, clock released |
| pedestal_at_v | model_hold.sp | HOLD in the last 10 ns of that track |
| pedestal_slope | model_hold.sp | change of the pedestal between that hold edge and the next, after a 50 mV rail step, over the change of HOLD |
| droop_v_per_s | model_hold.sp | slope of HOLD in the same hold, fitted from 150 ns after the edge to 50 ns before the rail step |
| buffer_offset_v | model_hold.sp | mean of OUT − buffer_gain · HOLD over the same span |
| t_aperture_s | model_hold.sp | PHI 90 % to 10 % fall time at the hold edge |
| kickback | holdstep.sp | the holdstep row's measurement (HOLD's move from 1 ns after PHI falls to the end of each hold, regressed on HOLD − OUT 1 ns after PHI falls) once feedthrough_mid · MID + feedthrough_well · WELL is taken out of HOLD and OUT alike |
| f_buffer_hz | model_buffer.sp | 1/(2π τ), with τ the 10 % to 90 % time of a 10 mV step over ln 9, buffer and bias alone with 1 pF on each side |
| slew_v_per_s | model_buffer.sp | the lower of the steepest rise and fall of OUT on a step between 0.2 and 0.7 V, between each edge's 10 % and 90 % crossings |
| t_bias_s | model_buffer.sp | from ENA to the last time before the first step that the bias copy current is more than 5 % from its final value |

The track response is not a single pole. Above 100 MHz MID rises as the switch's branch
weakens, while the switch rolls HOLD off, so the 3 dB point (2.53 GHz at tt) overstates the
bandwidth that the sweep's band sees. The ground channel's response from GRAIL is nearer a
single pole (3 dB point and fitted pole both at 1.50 GHz at tt). The feedthrough ratios are
read at 1 MHz, where the buffer still follows HOLD, so the kickback term does not act on
them. In the hold-mode runs HOLD and HOLDG are kept at their track levels through 10 Mohm,
because leakage alone would leave them hundreds of millivolts away and move the capacitances
behind the ratios. The holdstep bench's rail steps move the well during the holds, which
couples as much onto HOLD as the kickback, so both feedthrough paths are taken out before
the regression (`doc/failures/model-kickback-well.md`). `bench/model_buffer.sp` holds one
buffer on the bias, where the macro has two. With the ground channel's buffer added on the
same bias, t_bias_s read 267 ns at tt against 222 ns
(`doc/failures/model-ground-channel.md`), so the model's buffers start about 45 ns early on
waking. The agreement figures are read long after that.

The ground channel's values come from the same decks. GRAIL is driven through 1 ohm from
the corner's vgrail, as in the harnesses, and its ratios are read against the GRAIL port.

| parameter | deck | measurement |
|---|---|---|
| ground_rail_dc | model_ac.sp | HOLDG over RAIL at 1 kHz, in the rail's track run |
| ground_rail_hf | model_ac.sp | HOLDG over RAIL at 50 MHz |
| ground_rail_hold | model_ac.sp | MIDG over RAIL at 200 MHz in hold, HOLDG kept at its level through 10 Mohm |
| ground_grail_dc | model_ac.sp | HOLDG over GRAIL at 1 kHz, with GRAIL driven and RAIL quiet, tracking |
| ground_grail_hf | model_ac.sp | HOLDG over GRAIL at 50 MHz |
| ground_grail_hold | model_ac.sp | MIDG over GRAIL at 200 MHz in hold |
| ground_tau_divider_s | model_ac.sp | 1/(2π f) at the 3 dB corner of the impedance at MIDG, both rails quiet |
| ground_f_track_hz | model_ac.sp | the single pole that fits HOLDG over GRAIL, over ground_grail_hf, best in dB from 100 MHz to 2 GHz |
| ground_f_well_hz | model_ac.sp | 3 dB corner of WELLG over RAIL |
| ground_feedthrough_mid | model_ac.sp | real part of HOLDG over MIDG at 1 MHz in hold, with a current driven into MIDG |
| ground_feedthrough_well | model_ac.sp | real part of HOLDG over WELLG at 1 MHz in hold, with a current driven into the well |
| ground_buffer_gain | model_ac.sp | OUTG over HOLDG at 100 kHz |
| ground_pedestal_v, ground_pedestal_at_v, ground_pedestal_slope, ground_droop_v_per_s, ground_buffer_offset_v | model_hold.sp | as the rail channel's, from OUTG and HOLDG of the same run (`hold_ground.txt`). The 50 mV rail step moves HOLDG by 12.5 mV |
| ground_kickback | holdstep.sp | as kickback, from OUTG, HOLDG, MIDG and WELLG of the same run |

The values below come from the runs named under the agreement figures, with the sampler,
buffer and bias on the project's own extraction (`tools/project_cells.py` swaps it into the
netlist that signoff hands the bench, for the parameter decks and the transistor run alike).
They differ from the values read before the ground channel was added. PHI now drives two
samplers, and its fall (t_aperture_s) is about 20 ps longer.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| ratio_dc | 0.24987 | 0.24979 | 0.24996 |
| ratio_hf | 0.24921 | 0.24974 | 0.24869 |
| ratio_hold | 0.31685 | 0.31704 | 0.31662 |
| tau_divider_s (ns) | 17.57 | 21.71 | 13.76 |
| f_track_hz (MHz) | 2054 | 2090 | 2131 |
| f_well_hz (MHz) | 4.86 | 4.03 | 6.05 |
| feedthrough_mid (%) | 0.294 | 0.264 | 0.329 |
| feedthrough_well (%) | 0.097 | 0.091 | 0.104 |
| t_aperture_s (ps) | 144 | 129 | 161 |
| pedestal_v (mV) | −0.44 | −1.13 | 0.44 |
| pedestal_at_v (V) | 0.4509 | 0.4061 | 0.4955 |
| pedestal_slope | 0.0105 | 0.0144 | 0.0014 |
| droop_v_per_s (V/s) | 2.2 | 1.8 | −2.9 |
| kickback (%) | 1.85 | 1.61 | 2.13 |
| buffer_gain | 0.99970 | 0.99961 | 0.99994 |
| buffer_offset_v (mV) | 0.37 | 0.53 | 0.04 |
| f_buffer_hz (MHz) | 36.1 | 26.3 | 47.3 |
| slew_v_per_s (V/us) | 36.9 | 29.4 | 49.5 |
| t_bias_s (ns) | 221.7 | 257.7 | 185.0 |
| ground_rail_dc | 0.24992 | 0.24989 | 0.24996 |
| ground_rail_hf | 0.24974 | 0.25036 | 0.24912 |
| ground_rail_hold | 0.31813 | 0.31848 | 0.31775 |
| ground_grail_dc | 0.50010 | 0.50010 | 0.50008 |
| ground_grail_hf | 0.50026 | 0.50153 | 0.49895 |
| ground_grail_hold | 0.63532 | 0.63571 | 0.63478 |
| ground_tau_divider_s (ns) | 23.49 | 29.02 | 18.39 |
| ground_f_track_hz (MHz) | 2052 | 1980 | 2153 |
| ground_f_well_hz (MHz) | 4.86 | 4.03 | 6.05 |
| ground_feedthrough_mid (%) | 0.295 | 0.264 | 0.329 |
| ground_feedthrough_well (%) | 0.097 | 0.091 | 0.104 |
| ground_pedestal_v (mV) | −9.31 | −7.74 | −11.12 |
| ground_pedestal_at_v (V) | 0.4517 | 0.4819 | 0.4960 |
| ground_pedestal_slope | 0.0259 | 0.0213 | 0.0040 |
| ground_droop_v_per_s (V/s) | 2.3 | 1.3 | −2.8 |
| ground_kickback (%) | 1.83 | 1.60 | 2.11 |
| ground_buffer_gain | 0.99970 | 0.99971 | 0.99994 |
| ground_buffer_offset_v (mV) | 0.37 | 0.48 | 0.04 |

The ground channel's pedestal is the larger (−9.3 mV at tt against −0.4 mV), and its slope
after a rail step is about twice the rail channel's at tt. At tt the two channels' track
poles (2.05 GHz), feedthrough, kickback, droop and buffer values match to within 4 %; at
ss_cold the ground channel's droop is 1.3 against 1.8 V/s and its track pole 1980 against
2090 MHz. The pedestal slopes are read within ngspice's tolerance (below).

## Agreement with the transistors

The `model` bench (`bench/model.sh`) runs the parameter script, then the model in Icarus
(`bench/model_tb.sv`, with the harness's timing) and the transistors (`bench/model_alias.sp`,
at steps of at most 50 ps). Each run has a 50 mV, 400 MHz tone on RAIL at the corner's rail
voltage, a 50 mV, 200.25 MHz tone on GRAIL at the corner's vgrail, and CKIN at 0.99975 MHz
with 50 ns high. The rail's tone aliases to 100 kHz, and the ground rail's, 300 kHz above the
200th multiple of the clock, to 300 kHz. `tools/watrail_meas.py agreement` fits each alias
over whole periods of 100 kHz from the hold that READY follows. At 300 kHz no second-order
product of the two tones lands on either alias (at 200 kHz their difference would alias onto
100 kHz).

| figure | waveform | fit | definition |
|---|---|---|---|
| error_db | OUT | 100 kHz, as the alias1g bench fits it | 20 log10(model / transistors) |
| ground_error_db | OUTG | 300 kHz, fitted together with OUTG's 100 kHz rail alias | 20 log10(model / transistors) |

The row model_agreement holds error_db within ±0.5 dB and the project row
model_agreement_tight within ±0.2 dB. The project row model_ground_agreement holds
ground_error_db within ±0.5 dB, and ±0.2 dB is the aim for it as for the rail channel. Both
hold at every corner. The figures below come from the whole CI on a fresh clone of the
design as committed with this document (the model bench of `signoff run
signoff/watrail.toml` at each corner), with the 44/0.5 switch, the matched dividers and the
decoupling capacitor.

| corner | OUT, model (mV) | OUT, transistors (mV) | error_db | OUTG, model (mV) | OUTG, transistors (mV) | ground_error_db |
|---|---|---|---|---|---|---|
| tt | 11.830 | 11.834 | -0.003 | 21.236 | 21.103 | +0.055 |
| ss_cold | 11.990 | 11.965 | +0.018 | 21.132 | 21.164 | -0.014 |
| ff_hot | 11.656 | 11.752 | -0.071 | 20.791 | 21.102 | -0.129 |

The ground channel reaches the ±0.2 dB aim at every corner, and so does the rail channel.
On the 30/0.5 switch with the rail divider's 22.4 um capacitors and no decoupling, the first
version of the ground channel's bench read +0.115, +0.193 and +0.062 dB on OUT and +0.111,
+0.122 and +0.009 dB on OUTG (`signoff sim` of model at each corner, some through a
configuration that only raised signoff's patience).

Each corner's run took about 22 minutes in that CI, beside the other benches on a worker for
each core: the parameter decks about 9 (model_hold.sp about 5.5, the holdstep deck about
2.5) and the transistor run about 13 (times between the run folder's files). The bench's
time-out is 45 minutes.

The pedestal slopes and t_aperture_s are read within ngspice's tolerance. Each slope divides
the change of the pedestal after a 50 mV rail step by the step's 12.5 mV on the hold node.
That change is tenths of a millivolt on a node at 0.45 V, where ngspice's default relative
tolerance of 1e-3 allows 0.45 mV. Run with KLU in place of ngspice's default solver,
model_hold.sp in the tt folder of the whole CI of bc6d43c moved pedestal_slope from 0.0072 to 0.0105, ground_pedestal_slope
from 0.0144 to 0.0259 and t_aperture_s from 142.8 to 144.2 ps, and the model bench's
agreement at tt (`signoff sim` of model) from -0.031 to -0.003 dB on OUT and from -0.042 to
+0.055 dB on OUTG, with the transistors' figures unchanged. The agreement is therefore known
to about 0.1 dB, not to its printed digits.

Before the ground channel was added the rail channel read 0.07 to 0.18 dB high. The model's
rail channel is unchanged, and the ground rail's tone moves the transistors' OUT by up to 0.2 % with its
frequency (`doc/failures/model-ground-channel.md`, which also records the versions of the
ground channel's bench that were run). `doc/failures/model-agreement.md` gives the versions
of the model that were run and what each changed, and
`doc/failures/model-on-signoff-extraction.md` the same bench on signoff's extraction of the
1.8 pF sampler. Two causes were found on the 1 pF sampler, both from transistor runs of
`bench/model_alias.sp` with HOLD, MID and the well saved, beside Icarus runs of the model on
altered parameter sets: at 400 MHz the transistors' held value at tt fell about 0.4 % below
HOLD just before the edge, while the model raises it by its DC pedestal slope (the model
read 0.085 dB lower with pedestal_slope set to 0), and at ff_hot the holdstep deck gave a
larger kickback than the same measurement on the 400 MHz waveform (4.20 against 3.35 %),
about 0.07 dB of the error. Those runs were not repeated on the 1.8 pF sampler, whose
pedestal slope at ss_cold (0.030) is the largest of the three corners, as its error is.

## Divider flatness

The model bench also prints flat_db = 20 log10(ratio_hf / ratio_dc) from the model's own
parameters (`tools/watrail_params.py flatness`), the divider's gain above its corner against
its DC gain as the model carries it: -0.023 dB at tt, -0.002 dB at ss_cold and -0.044 dB
at ff_hot in the CI named above. The project row model_divider_flatness holds the same
figure within ±0.1 dB at every corner, read from the bench model_divider
(`bench/model_divider.sh`), which runs the parameter script's AC deck alone and takes
ratio_dc and ratio_hf from it as the full script does (`tools/watrail_params.py divider`).
That bench takes seconds a corner where the model bench takes minutes, which keeps the
fault below within CI's time. The deck's ground channel runs add about a second to it.

With the planted fault of that time on C2 (two digits of its side transposed, 22.24 um
typed as 24.22 um), `signoff sim signoff/watrail.toml model trackbw_project --corner tt` on
a copy of the design with the patch applied read flat_db = -0.376 dB, as
divider_compensation did (-0.376 dB), while the model still agreed with the transistors
(+0.150 dB, since both carry the fault). model_divider on the same copy read -0.376, -0.335
and -0.413 dB at tt, ss_cold and ff_hot, all outside the row. Since the divider is drawn,
the fault (`tests/faults/divider_trim_drawn.patch`) draws the trim part of C2 as 12.1 um
for 10.1 um, and the fault entry `divider_trim_drawn_model` names the row, which the CI's
faults check finds failing. model_divider read -0.1275 dB at tt on the patched layout
(`signoff sim`).

## Aliased gain against frequency

`make model-sweep` runs `bench/model_records.toml` at tt. It runs the parameter script,
then the model at twelve tones and the transistors (`bench/model_alias.sp` at a step of a
40th of the tone's period, at most 50 ps) at seven, two runs at a time. Each tone f is
sampled at (f − 100 kHz) / round(f / 1 MHz), so it aliases to exactly 100 kHz, and the gain
is the fitted 100 kHz amplitude over 12.5 mV. GRAIL stays at the corner's vgrail in both the
model's and the transistors' runs. The figures below are from one `make model-sweep` run of
the design before the ground channel was added, and have not been run again since.

| tone (MHz) | clock (MHz) | model (dB) | transistors (dB) | model − transistors (dB) |
|---|---|---|---|---|
| 10 | 0.990000 | 0.028 |  |  |
| 20 | 0.995000 | −0.349 |  |  |
| 50 | 0.998000 | −0.126 |  |  |
| 100 | 0.999000 | −0.146 | −0.323 | +0.177 |
| 200 | 0.999500 | −0.164 | −0.285 | +0.122 |
| 300 | 0.999667 | −0.212 |  |  |
| 400 | 0.999750 | −0.304 | −0.399 | +0.095 |
| 500 | 0.999800 | −0.409 |  |  |
| 700 | 0.999857 | −0.661 | −0.822 | +0.161 |
| 1000 | 0.999900 | −1.224 | −1.282 | +0.059 |
| 1400 | 0.999929 | −2.194 | −2.193 | −0.000 |
| 2000 | 0.999950 | −3.771 | −3.570 | −0.200 |

About −0.3 dB of the gain at low tones is the pad's share of the track time, because OUT
leaves the held value for 50 ns of each microsecond, and the kickback gives part of it back.
From 100 MHz to 1.4 GHz the model is within 0.18 dB of the transistors, reading high by
0.06 to 0.18 dB up to 1 GHz (most at 100 and 700 MHz) and level at 1.4 GHz. At 2 GHz it
reads 0.2004 dB low, just outside the ±0.2 dB that the architecture asks of the model
there, a miss recorded here. The model's aperture average over PHI's 90 % to 10 % fall
(128 ps, a sinc of about 0.9 dB at 2 GHz) is the likely cause, since the switch closes over
only part of that fall. Between 10 and 50 MHz the model shows a dip of about 0.35 dB at
20 MHz, whose cause was not examined and where no transistor point was run.

![Aliased gain against the tone frequency at tt](model_sweep.png)

## Droop record

`make model-droop` runs the model at tt for 405 us with a droop on RAIL of 20 mV and 50 ns
(a raised cosine) every 10 us, and CKIN at 0.99975 MHz. Every tenth hold then lands 2.5 ns
later on the droop than the one before, so 40 droops sweep it in equivalent time. The rail
is rebuilt from OUT 1 ns before each track edge, less the median of those values, over
ratio_dc · buffer_gain, and placed at the CKIN fall that started its hold. GRAIL stays at
the corner's vgrail. The figures are from one `make model-droop` run of the design before the
ground channel was added, and have not been run again since.

| figure | input | rebuilt from OUT |
|---|---|---|
| depth | 20 mV | 20.31 mV |
| width at half depth | 25 ns | 24.95 ns |
| centre after the droop start | 25 ns | 24.78 ns |
| rms error within 50 ns of the centre | | 0.20 mV |
| rms of the flat part | | 0.052 mV |

Of the 403 holds after READY, 20 fall on the droop. The rebuilt waveform is within 0.46 mV
of the input shape at every point (computed from the record's rebuilt and input columns).
The model's track pole and aperture are far too fast to blur a 50 ns droop.

![Droop rebuilt from OUT in equivalent time at tt](model_droop.png)

`make model-plots` draws both pictures from the records in `build/model/`.

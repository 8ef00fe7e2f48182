# watrail datasheet

watrail is an on-die supply-noise sampler for SKY130, delivered as a hard macro. It
watches the 1.8 V core rail and the core's ground rail and reproduces their disturbances up
to 1 GHz on two analog pads, aliased to about 100 kHz by a sampling clock near 1 MHz. A
1 GHz tone sampled at 0.9999 MHz appears on the pad as a 100 kHz tone at the track-mode
gain. The macro sleeps below 100 nA and is woken and put to sleep by a SystemVerilog
sequencer on the 1.8 V logic supply.

Each figure below names the run that made it and says whether it comes from the
extracted layout, the schematic or the model. "Extracted leaves" means that every leaf
block is simulated from its extracted layout, with the wires between the blocks as the loads
that the assembled macro's extraction gives them. "Whole macro" means the flat extraction of
the assembled macro (`signoff/watrail_macro.toml`). Unless a row names another run, figures
are from the whole CI (`.ci/run`) on a fresh clone of the design as committed with this
datasheet, as left in the `values.csv` of each configuration. "Project extraction" means
every drawn block on the project's own extraction (`tools/watrail_extract.py`), which leaves
out Magic's plate term across each MIM (`signoff/pending`).

## Block diagram

```
 RAIL ──┬──[R1 = 3R/2 ‖ C1]──┬── MID ──[TG sampler + dummies]── HOLD ──[buffer]── OUT ── 1 pF pad
        │                    [R2 = R/2 ‖ C2] ── FOOT ─[footswitch, ENA]─ VSSA
        └──[Rg ‖ Cg]─────────┬── MIDG ─[TG sampler + dummies]── HOLDG ─[buffer]── OUTG ─ 1 pF pad
 GRAIL ────[Rg/2 ‖ 2 Cg]─────┤   (Rg/2 through a footswitch on GRAIL)
                             [Rg ‖ Cg, the load and a trim] ─[footswitch, ENA]─ VSSA
 CKIN ──[clock driver: CKIN or not CKREL, level shifter, PHI/PHIB drivers for both samplers]── PHI, PHIB
 ENIN ──[enable channel: level shifter, off without VDDD]── ENA, ENAB ── footswitches, bias, buffers
 CLK_SYS, RST_N, EN, SETTLE[7:0], CKIN ──[watrail_seq]── ENIN (EN_ANALOG), CKREL (CK_RELEASE), READY
 VDDA ──[50 pF decoupling]── VSSA
```

The rail divider brings RAIL to a quarter (0.405 to 0.495 V at MID). Its compensation,
R1 C1 = R2 (C2 + load), counts the hold capacitor, the buffer input and the sampler's
junctions as part of C2, so the ratio stays a quarter from DC to beyond 1 GHz. The sampler
tracks while PHI is high and holds when PHI falls. The buffer is a two-stage Miller
amplifier at unity gain into the pad. The sampler's PMOS well sits on RAIL through a
100 kΩ and 0.3 pF low-pass filter, so no p+ junction on MID or HOLD sits in a VDDA well and
RAIL cannot power VDDA. The ground channel is described in its own section below.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V, 0 V | analog supply and the macro's quiet ground |
| VDDD | supply | 1.62 to 1.98 V | logic supply of the sequencer and the driver's input gates |
| RAIL | in | 1.62 to 1.98 V DC plus disturbance | the sensed core rail |
| GRAIL | in | 0 to 0.15 V DC plus disturbance | the sensed core ground rail, sinks about 90 uA |
| CKIN | in | VDDD logic | sampling clock, high = track (50 ns used in every run) |
| CLK_SYS | in | VDDD logic, 50 MHz | sequencer clock, may stop while EN is low |
| RST_N | in | VDDD logic | asynchronous reset, active low |
| EN | in | VDDD logic | wake request, asynchronous |
| SETTLE[7:0] | in | VDDD logic | settling count in CLK_SYS cycles |
| READY | out | VDDD logic | samples on OUT and OUTG are valid and on the CKIN grid |
| OUT | out | 0.3 to 0.7 V | rail channel, RAIL/4 held, into a pad of up to 1 pF |
| OUTG | out | 0.3 to 0.7 V | ground channel, RAIL/4 + GRAIL/2 held, into a pad of up to 1 pF |

## Ground channel

The ground channel senses GRAIL against VSSA without a reference. Its divider has three
legs from MIDG of one time constant, to RAIL (Rg ‖ Cg), to GRAIL (Rg/2 ‖ 2 Cg) and to VSSA
(Rg ‖ Cg, where Cg counts the sampler's and buffer's load and a trim capacitor), so

MIDG = RAIL/4 + GRAIL/2

at every frequency up to the switch's pole. MIDG sits between 0.405 and 0.57 V over the
ranges of RAIL and GRAIL. The sampler and buffer are copies of the rail channel's, on the
same PHI and PHIB, so OUT and OUTG hold values of the same instant. The two dividers use the
same capacitors (C1 = Cg, C2 = 2 Cg plus the trim), so both present the same capacitance to
their samplers and track a tone with the same gain and phase. Then

| quantity | equation |
|---|---|
| core ground bounce, GRAIL against VSSA | 2 (OUTG - OUT) |
| core supply, RAIL - GRAIL | 6 OUT - 2 OUTG |
| core rail against VSSA | 4 OUT |

OUT and OUTG must be read together, sample for sample, for the ground and for the core
supply. A single pad read alone gives RAIL/4 (OUT) or the mix RAIL/4 + GRAIL/2 (OUTG), and
OUTG alone is not the ground bounce. The rail's disturbance enters both channels at 1/4 and
cancels in OUTG - OUT to the matching of the two channels. The GRAIL leg's footswitch has
its source on GRAIL, so about 90 uA of the divider's current flows into the core ground
while the macro is awake, and none asleep.

| quantity | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|
| 1 GHz ground-rail alias on OUTG against the AC gain (dB) | -0.42 | | | ±1, at tt | extracted leaves, ground1g |
| 100 MHz ground-rail alias on OUTG against half of the input (dB) | -0.27 | -0.22 | -0.31 | ±1 | extracted leaves, ground100m |
| GRAIL to HOLDG at 50 MHz against 1 kHz (dB) | +0.003 | +0.025 | -0.020 | ±0.1, project row | project extraction, groundbw_project |
| track-mode bandwidth, GRAIL to HOLDG, at ss, 3.0 V, 85 C, rail 1.98 V, GRAIL 0.15 V (MHz) | | 1071 | | ≥ 1000, project row | extracted leaves, groundbw |
| rail tone in 2 (OUTG - OUT), 100 MHz (% of the tone) | 0.78 | 1.04 | 0.64 | ≤ 5, project row | extracted leaves, alias100m |
| the same at 1 GHz (%) | 0.89 | | | ≤ 5 at tt, project row | extracted leaves, alias1g |
| OUTG against RAIL/4 + GRAIL/2, mean ± 3 sigma of 30 samples (mV) | -18.8 to 2.6 | -17.1 to 4.4 | -21.4 to 0.0 | ±25, project row | extracted leaves, pedestal |
| the same at ff, 3.6 V, -40 C (mV) | | | -22.7 to -1.2 | ±25, project row | extracted leaves, pedestal |
| OUTG over HOLDG from ENA to READY (mV) | 29.2 | 23.8 | 35.7 | ≤ 50, project row | extracted leaves, wakeup |
| power-down with 50 mV at 100 MHz on GRAIL (nA) | | | 56.6 | ≤ 100, project row | extracted leaves, powerdown |
| model against transistors, OUTG's 200.25 MHz ground tone (dB) | +0.05 | -0.01 | -0.13 | ±0.5, project row | model against project extraction, model |

The ground channel's offset sits 7 to 12 mV below the rail channel's (mean pedestal
-6.3 to -10.7 mV against 0.6 to 1.2 mV on OUT), so 2 (OUTG - OUT) carries a DC error of about
14 to 24 mV that a DC reading with GRAIL known can take out. The difference comes from VSSA's
ring on its package inductance while PHI falls, which the hold capacitors and the VSSA legs
follow and MIDG's GRAIL leg does not (`doc/failures/ground-channel-matching.md`).
More inductance on VSSA raises the offset and the rail tone in 2 (OUTG - OUT). With 2 nH on
each supply the ground pedestal fails ±25 mV, and the 1 GHz rail tone in the ground
estimate exceeds 5 % in track, so the ground channel's figures hold for the network above.

## Operating conditions

| quantity | range |
|---|---|
| VDDA | 3.0 to 3.6 V |
| VDDD | 1.62 to 1.98 V |
| RAIL, DC | 1.62 to 1.98 V |
| GRAIL, DC | 0 to 0.15 V |
| junction temperature | -40 to 85 C |
| CKIN | about 1 MHz, 50 ns high |
| CLK_SYS | 50 MHz |
| OUT and OUTG loads | 1 pF each |
| supply network of every figure | VDDA and VDDD through 1 Ω and 0.5 nH, VSSA through 0.5 Ω and 0.5 nH; the benches of the buffer, bias, decoupling capacitor and clock driver alone, and the supply-order bench, have no inductors |

The sign-off corners are tt (3.3 V, 27 C, rail and VDDD 1.8 V, GRAIL 0 V), ss_cold (ss,
3.0 V, -40 C, resistors and capacitors high, rail and VDDD 1.62 V, GRAIL 0.15 V) and ff_hot
(ff, 3.6 V, 85 C, resistors and capacitors low, rail and VDDD 1.98 V, GRAIL 0 V). Seven crossings of these ranges are
recorded in `doc/crossings.md`.

## Electrical characteristics

| quantity | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|
| 1 GHz alias against the AC gain (dB) | -0.50 | | | ±1, at tt | extracted leaves, alias1g |
| 100 MHz alias against a quarter of the input (dB) | -0.39 | -0.36 | -0.41 | ±1 | extracted leaves, alias100m |
| track-mode bandwidth, RAIL to HOLD (MHz) | 1763 | 1784 | 1827 | ≥ 400 (1000 stretch) | extracted leaves, trackbw |
| track-mode bandwidth at ss, 3.0 V, 85 C, rail 1.98 V (MHz) | | 1099 | | ≥ 1000, project row | extracted leaves, trackbw |
| ratio at 50 MHz against 1 kHz (dB) | -0.024 | -0.003 | -0.045 | ±0.1, project row | project extraction, trackbw_project |
| pedestal, mean ± 3 sigma of 30 samples (mV) | -10.9 to 12.8 | -11.1 to 12.4 | -10.7 to 13.2 | ±25 | extracted leaves, pedestal |
| pedestal at ff, 3.6 V, -40 C (mV) | | | -10.7 to 13.2 | ±25, project row | extracted leaves, pedestal |
| HOLD move over one hold under a 1 GHz tone (mV) | 0.033 | | | ±0.3, project row | extracted leaves, alias1g |
| hold-node coupling from 1 ns after PHI falls, 1 GHz tone (%) | 1.57 | 1.42 | 1.99 | ≤ 3.5, project row | extracted leaves, alias1g |
| the same after rail steps (%) | 2.52 | 2.28 | 2.80 | ≤ 3.5, project row | extracted leaves, holdstep |
| hold-node noise, estimate, kT/C of the hold capacitor (uV rms) | 47.7 | 42.1 | 52.1 | ≤ 64 stretch, reported | holdnoise (ktc_uv) |
| buffer phase margin at unity gain, 1 pF (deg) | 77.6 | 85.5 | 70.6 | ≥ 60 | extracted, bufloop |
| wake-up, EN to OUT and OUTG within 2 mV (us) | 0.531 | 0.530 | 0.532 | ≤ 2 (1 stretch) | extracted leaves, wakeup |
| OUT over HOLD from ENA to READY (mV) | 21.3 | 17.7 | 29.9 | ≤ 50, project row | extracted leaves, wakeup |
| bias current 1 us after enable (uA) | 10.0 | 7.0 | 14.0 | ≥ 4 | extracted, biasstart |
| active power at 1 MHz, both channels (mW) | 1.41 | | | ≤ 2, at tt | extracted leaves, power |
| model against transistors, 400 MHz alias on OUT (dB) | 0.00 | +0.02 | -0.07 | ±0.5 (±0.2, project row) | model against project extraction, model |
| 100 MHz alias against a quarter of the input (dB) | -0.39 | -0.36 | -0.42 | ±1 | whole macro, alias100m |
| 100 MHz ground-rail alias on OUTG against half of the input (dB) | -0.28 | -0.24 | -0.33 | ±1 | whole macro, ground100m |
| rail tone in 2 (OUTG - OUT), 100 MHz (% of the tone) | 0.75 | 0.96 | 0.58 | ≤ 5, project row | whole macro, alias100m |
| PHIB after PHI at the hold edge, at both samplers (ps) | 6.0 | 2.1 | 8.0 | 0 to 15, project row | whole macro, phase |

The track-mode bandwidth from RAIL and the 50 MHz ratio take both HOLD and RAIL against VSSA.

The hold-node noise is an estimate. ngspice has no periodic noise analysis, and the kit
gives a fully-on nfet_g5v0d10v5 a negative thermal term, so .noise cannot count the switch.
Every source that reaches HOLD in track is thermal, and the hold capacitor is HOLD's only
capacitance, so the sampled noise is taken as kT/C. The sum of the positive .noise terms
(32.4 uV at tt) leaves the switch out and lies below kT/C. The sign-off's stretch row
reads that sum; kT/C meets its 64 uV too.

![Track-mode response](datasheet_track.png)

![Pedestal spread](datasheet_pedestal.png)

These two curves were drawn by `tools/datasheet_plots.py` from a whole CI of the
one-channel design and have not been redrawn since the ground channel was added. The
track-mode curve takes RAIL against the bench's ground, so its corner reads high.

## Aliased gain against frequency

The aliased gain falls with the tone's frequency as the track-mode response and the
aperture of the PHI fall take their share. The curve below is from the real-number model
with tt parameters (`make model-sweep`), with transistor points (sampler, buffer and bias extracted) beside it.
It was recorded on the one-channel design with the 30/0.5 switch and has not been run
again since the ground channel was added (`signoff/pending`).
The gain is the 100 kHz amplitude at OUT over a quarter of the tone, so it includes the
pad's share of the 50 ns track phase.

| tone (MHz) | 100 | 200 | 400 | 700 | 1000 | 1400 | 2000 |
|---|---|---|---|---|---|---|---|
| transistors (dB) | -0.32 | -0.29 | -0.40 | -0.82 | -1.28 | -2.19 | -3.57 |
| model (dB) | -0.15 | -0.16 | -0.30 | -0.66 | -1.22 | -2.19 | -3.77 |

The model is within 0.18 dB of the transistors from 100 MHz to 1.4 GHz and reads 0.20 dB
low at 2 GHz (`doc/model.md`, one `make model-sweep` run).

![Aliased gain against frequency](model_sweep.png)

## Wake-up and EN-to-READY timing

EN high starts the wake-up. The sequencer synchronises EN to CLK_SYS in two cycles,
raises EN_ANALOG (ENIN), which closes the footswitches and starts the bias and buffers, and
counts max(SETTLE, MIN_SETTLE) cycles of CLK_SYS with MIN_SETTLE = 24. It then raises
CK_RELEASE (CKREL), which lets CKIN through to the sampler, and raises READY after the
first synchronised CKIN fall after release, so that every sample READY marks is on the
CKIN grid. Falls of CKIN in the first three CLK_SYS cycles after release are ignored.

| quantity | value | source |
|---|---|---|
| EN to EN_ANALOG | 2 to 3 CLK_SYS cycles | RTL, seqbench |
| EN_ANALOG to CK_RELEASE | max(SETTLE, 24) CLK_SYS cycles | RTL, seqbench |
| CK_RELEASE to READY | up to one CKIN period plus 3 to 4 CLK_SYS cycles | RTL, seqbench |
| EN to OUT and OUTG within 2 mV, SETTLE = 24 at 50 MHz | 0.53 us at every corner | extracted leaves, wakeup |
| EN to READY in the wakeup bench | 1.57 us | extracted leaves, wakeup |
| EN to OUT and OUTG within 2 mV with SETTLE = 0 (MIN_SETTLE applies) | 0.53 us at ss_cold | extracted leaves, wakeup |

The wake-up figure is the same at every corner because it is set by the settling count,
so at another CLK_SYS frequency the wake-up time is about (2 + max(SETTLE, 24)) cycles of
CLK_SYS plus one track phase. MIN_SETTLE covers the analog
settling at ss_cold (bias start-up and buffer settling) at 50 MHz. With a slower CLK_SYS
the count takes longer and the wake-up grows in proportion; a faster CLK_SYS needs a larger
SETTLE so that the count still covers about 0.5 us.

The settling count against the CLK_SYS frequency, from the RTL's count (arithmetic, not
simulated away from 50 MHz):

| CLK_SYS | EN to CK_RELEASE with SETTLE ≤ 24 | SETTLE for a 0.5 us count |
|---|---|---|
| 25 MHz | 1.04 us | 24 (the floor gives 0.96 us) |
| 50 MHz | 0.52 us | 25 |
| 100 MHz | 0.26 us | 50 |

Only the 50 MHz case has been run on the transistors. A count shorter than about 0.5 us has
not been checked against the analog settling at ss_cold.

![Wake-up at tt](datasheet_wakeup.png)

This curve was drawn by `tools/datasheet_plots.py` from a whole CI of the one-channel
design and shows the rail channel only; it has not been redrawn since the ground channel was added.

Asleep, OUT and OUTG are held at VSSA and HOLD and HOLDG sit at RAIL. When the enable
reaches the analog blocks (ENA, about 48 ns after EN), the hold nodes fall to their track
levels with the dividers' time constants (about 17 and 23 ns) while the bias starts, and
the outputs come up to their hold nodes. From ENA to READY, OUT rises at most 29.9 mV above
HOLD and OUTG at most 35.7 mV above HOLDG, both at ff_hot, and VBP falls at most 0.146 V
below its settled level, at ss_cold. These figures are from the wakeup bench at tt,
ss_cold and ff_hot on the extracted leaves. The curve above shows the rail channel. Both
outputs must still be ignored until READY.

EN low clears the sequencer at once, without CLK_SYS, and the macro sleeps. Power-down
needs no CLK_SYS edge.

## Supply currents

| state | VDDA | RAIL | VDDD | source |
|---|---|---|---|---|
| awake, tt, 1 MHz sampling, both channels | 256 uA (0.846 mW) | 312 uA (0.562 mW) | 0.06 uA (0.11 uW) for the clock driver | extracted leaves, power |
| asleep, ff_hot, CKIN running | 14.6 nA | 37.2 nA | 0.09 nA for the clock driver | extracted leaves, powerdown |
| sequencer leakage, ff at 100 C and 1.95 V | | | 0.75 uA (1454 nW) | sequencer's place and route, seqflow |

The power-down row of the specification sums VDDA and RAIL (51.9 nA at ff_hot against
100 nA, and 56.6 nA with a 50 mV, 100 MHz tone on GRAIL). Asleep, 14.8 nA of the RAIL
current leaves through GRAIL, most of it the GRAIL footswitch's leakage. Awake, GRAIL sinks
about 90 uA of the ground divider's current. VDDD is given apart. Note that the sequencer's
standard cells leak about 0.75 uA from VDDD at the fast, hot corner, far more than the rest
of the macro asleep. The d_cosim sequencer in the transistor benches draws no current, so
this figure comes from OpenSTA's power report on the routed sequencer.

## Layout

The macro is 362.0 × 288.0 um (104,256 um²), one cell `watrail` with its GDS and a LEF
abstract of class BLOCK, built by `make layout` into `build/layout/watrail/`. The analog
pins sit on the bottom edge, which faces the pads, and the logic pins together on the top
edge. In the LEF every other piece of metal, from metal 1 to metal 5, lies under one
obstruction a layer.

| pin | edge | layer | x (um) | use |
|---|---|---|---|---|
| VSSA | bottom, and the left edge strap | met4 | 0.0 to 2.5 | ground |
| OUT | bottom | met3 | 7.1 to 8.1 | output |
| RAIL | bottom | met5 | 180.0 to 182.0 | input |
| GRAIL | bottom | met5 | 290.0 to 292.0 | input |
| OUTG | bottom | met3 | 353.9 to 354.9 | output |
| VDDA | bottom, and the right edge strap | met4 | 359.5 to 362.0 | power |
| VDDD | top | met4 | 177.0 to 179.0 | power |
| ENIN | top | met3 | 181.75 to 182.15 | input |
| CKREL | top | met3 | 183.0 to 183.4 | input |
| CKIN | top | met3 | 188.0 to 188.4 | input |

The pins and their layers are those of `build/layout/watrail/watrail.lef`. The sequencer is
synthesised apart and drives ENIN and CKREL from the digital side.

![The macro](watrail.png)

The decoupling capacitor lies along the bottom edge. Above it are the rail channel's buffer
and sampler left of the axis and the ground channel's right of it, mirrored, with the bias
between the samplers. The dividers sit over their samplers and the clock driver between
them, with PHI and PHIB on the axis, so both samplers are reached over equal wires.
`doc/blocks.md` describes each leaf and the wiring.

| block | size (um) |
|---|---|
| watrail_sampler (two) | 63.6 × 37.4 |
| watrail_buffer (two) | 57.0 × 36.6 |
| watrail_bias | 56.6 × 30.7 |
| watrail_divider | 58.0 × 141.4 |
| watrail_gdivider | 63.6 × 121.7 |
| watrail_clkdrv | 80.0 × 83.0 |
| watrail_decap | 299.0 × 78.0 |

![Sampler](watrail_sampler.png) ![Buffer](watrail_buffer.png) ![Bias](watrail_bias.png)
![Rail divider](watrail_divider.png) ![Ground divider](watrail_gdivider.png)
![Clock driver](watrail_clkdrv.png) ![Decoupling capacitor](watrail_decap.png)

## Known limits

- The extractions hold capacitance only. Wire resistance, and so the supply drop across
  the straps and any spread of the PHI edge between the two samplers, is not simulated.
- The sampler and both dividers are simulated on signoff's own extraction, which counts
  Magic's false coupling across each MIM's top plate (`signoff/pending`).
- Magic extracts about 79 fF between the plates of the 1.8 pF hold capacitor beyond the
  device, which looks like metal4 over the top plate counted against the bottom plate.
  The dividers are trimmed on the project's extraction, which drops it, and the rows that
  run on Magic's extraction carry it on HOLD and HOLDG.
- The hold-node noise is an estimate, kT/C of the hold capacitor, not a periodic noise
  analysis.
- The ground channel's offset sits about 7 to 12 mV below the rail channel's, so the
  ground estimate 2 (OUTG - OUT) needs a DC calibration.
- The track bandwidth at ss, 3.0 V, 85 C is 1099 MHz from RAIL and 1071 MHz from GRAIL
  (GRAIL taken against the bench's ground, not VSSA), close to the 1000 MHz of the
  architecture.
- The ground channel's figures hold for the supply network of the operating conditions:
  with 2 nH on each supply the ground pedestal fails ±25 mV, and the 1 GHz rail tone in
  2 (OUTG - OUT) exceeds 5 % in track.
- The aliased-gain sweep and the droop record of the model are of the one-channel design.
- The sequencer leaks about 0.75 uA from VDDD at the fast, hot corner.
- Some figures are read within ngspice's tolerance. On the same decks, ngspice's KLU
  solver in place of its default one gave 56.6 against 59.3 nA asleep with the 50 mV,
  100 MHz tone on GRAIL, and moved the model's agreement at tt by up to 0.1 dB
  (`doc/runtime.md`, `doc/model.md`).
- The pass gate's PMOS never conducts at the 0.4 to 0.57 V input and serves only charge
  balance.

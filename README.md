# watrail

watrail is an on-die supply-noise sampler, a hard macro on SKY130. It watches the 1.8 V
core rail and the core's ground rail and reproduces their disturbances up to 1 GHz, aliased
to about 100 kHz, on two analog pads. In each channel a compensated divider brings its
input to a quarter-volt level, a CMOS transmission-gate sampler with half-size dummies holds
it on a 1.8 pF MIM capacitor, and a unity-gain Miller buffer drives the pad. Both samplers
hold on the same PHI edge. OUT carries RAIL/4 and OUTG carries RAIL/4 + GRAIL/2, so the
ground bounce is 2 (OUTG - OUT) and the core supply RAIL - GRAIL is 6 OUT - 2 OUTG. A 1 GHz
tone sampled at 0.9999 MHz appears on the pad as a 100 kHz tone at the track-mode gain. The
macro sleeps below 100 nA and wakes in about 0.53 us under a SystemVerilog sequencer.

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

The analog blocks use g5v0d10v5 devices on a 3.0 to 3.6 V supply (VDDA). The driver's
input gates and the sequencer run from the 1.8 V logic supply (VDDD).

## Results

Every leaf is drawn, and every row of `signoff/watrail.toml` runs on the extracted leaves
(marked "extracted leaves"), with the wires between the blocks as the loads that the
assembled macro's extraction gives them. The buffer, bias, clock driver and decoupling
capacitor run on the project's own extraction (`tools/watrail_extract.py`), the sampler and
both dividers on signoff's, which signoff keeps for them (`signoff/pending`). The rows marked
"project extraction" and the model's rows run every drawn block on the project's extraction,
and the rows marked "whole macro" run on the flat extraction of the assembled macro
(`signoff/watrail_macro.toml`). The figures are the values that the whole CI (`bash .ci/run`
on a fresh clone) left in `build/signoff/*/spec/values.csv` for the design as committed
with this file. The pedestal rows draw 30 fixed-seed mismatch samples and give the mean
plus or minus 3 sigma that lies furthest out. The worst figure is the one nearest its limit
over the corners and conditions run, and the margin is its distance from that limit. Open
items are in `signoff/pending`.

| row | limit | worst | where | margin | netlist | bench |
|---|---|---|---|---|---|---|
| 1 GHz alias against the AC gain | ±1 dB, at tt | -0.50 dB | tt | 0.50 dB | extracted leaves | alias1g |
| 100 MHz alias against a quarter of the input | ±1 dB | -0.41 dB | ff_hot | 0.59 dB | extracted leaves | alias100m |
| 1 GHz ground-rail alias on OUTG against the AC gain | ±1 dB, at tt | -0.42 dB | tt | 0.58 dB | extracted leaves | ground1g |
| 100 MHz ground-rail alias on OUTG against half of the input | ±1 dB | -0.31 dB | ff_hot | 0.69 dB | extracted leaves | ground100m |
| track-mode bandwidth | ≥ 400 MHz (1000 stretch) | 1763 MHz | tt | 1363 MHz | extracted leaves | trackbw |
| wake-up to within 2 mV, both outputs | ≤ 2 us (1 stretch) | 0.532 us | ff_hot | 1.47 us | extracted leaves | wakeup |
| power-down current, VDDA and RAIL | ≤ 100 nA, at ff_hot | 51.9 nA | ff_hot | 48.1 nA | extracted leaves | powerdown |
| active power at 1 MHz | ≤ 2 mW, at tt | 1.41 mW | tt | 0.59 mW | extracted leaves | power |
| pedestal, 30 samples | ±25 mV | +13.2 mV | ff_hot | 11.8 mV | extracted leaves | pedestal |
| buffer phase margin | ≥ 60 deg | 70.6 deg | ff_hot | 10.6 deg | extracted | bufloop |
| bias current 1 us after the event | ≥ 4 uA | 7.0 uA | ss_cold | 3.0 uA | extracted | biasstart |
| hold-node noise, estimate, kT/C of the hold capacitor | ≤ 64 uV, stretch | 52.1 uV | ff_hot | 11.9 uV | none, kT/C of 1.82 pF | holdnoise (ktc_uv) |

The project's own rows hold the fixes of the design review (`doc/design_review.rst`).

| row | limit | worst | where | margin | netlist | bench |
|---|---|---|---|---|---|---|
| supply_order_no_vddd, VDDA and RAIL with VDDD off | ≤ 100 nA | 55.1 nA | ff_hot | 44.9 nA | extracted leaves | supplyorder |
| supply_order_no_vdda, RAIL with VDDA off | ≤ 100 nA, at ff_hot | 44.1 nA | ff_hot | 55.9 nA | extracted leaves | supplyorder |
| driver_skew, PHIB after PHI at the hold edge | 0 to 15 ps | 10.9 ps | ff_hot | 4.1 ps | extracted leaves | driver |
| driver_contention, ENIN to ENA | ≤ 10 ns, at ss_cold | 5.74 ns | ss_cold, 3.0 V | 4.26 ns | extracted leaves | driver |
| wakeup_settle_zero | ≤ 2 us, at ss_cold | 0.530 us | ss_cold | 1.47 us | extracted leaves | wakeup |
| hold_coupling, HOLD's move from 1 ns after PHI falls, 1 GHz tone | ≤ 3.5 % | 1.99 % | ff_hot | 1.51 % | extracted leaves | alias1g |
| hold_coupling_step, the same after rail steps | ≤ 3.5 % | 2.80 % | ff_hot | 0.70 % | extracted leaves | holdstep |
| hold_move, HOLD over one hold | ±0.3 mV, at tt | 0.033 mV | tt | 0.27 mV | extracted leaves | alias1g |
| track_bandwidth_hot_low_supply | ≥ 1000 MHz, ss at 3.0 V, 85 C, rail 1.98 V | 1099 MHz | that crossing | 99 MHz | extracted leaves | trackbw |
| divider_compensation, 50 MHz against 1 kHz | ±0.1 dB | -0.045 dB | ff_hot | 0.055 dB | project extraction | trackbw_project |
| pedestal_fast_cold, 30 samples | ±25 mV, ff at -40 C | +13.2 mV | ff_hot at -40 C | 11.8 mV | extracted leaves | pedestal |
| vddd_powerdown | ≤ 20 nA, at ff_hot | 0.09 nA | ff_hot | 19.91 nA | extracted leaves | powerdown |
| wakeup_coincident_edges, CKIN at 115 ns | ≤ 2 us, at tt | 0.532 us | tt | 1.47 us | extracted leaves | wakeup |
| wakeup_out_excess, OUT over HOLD from ENA to READY | ≤ 50 mV | 29.9 mV | ff_hot | 20.1 mV | extracted leaves | wakeup |
| wakeup_vbp_undershoot, VBP below its settled level | ≤ 0.3 V | 0.146 V | ss_cold | 0.154 V | extracted leaves | wakeup |
| release_ready_on_grid | 1, at tt | 1 | three release points | met | extracted leaves | release |
| release_no_late_off_grid | 0, at tt | 0 | three release points | met | extracted leaves | release |
| release_first_sample | ±1 mV, at tt | -0.39 mV | release at 200 ns | 0.61 mV | extracted leaves | release |
| ground_divider_flatness, GRAIL to HOLDG at 50 MHz against 1 kHz | ±0.1 dB | +0.025 dB | ss_cold | 0.075 dB | project extraction | groundbw_project |
| ground_leak_100mhz, rail tone in 2 (OUTG - OUT) | ≤ 5 % | 1.04 % | ss_cold | 3.96 % | extracted leaves | alias100m |
| ground_leak_1ghz, the same at 1 GHz | ≤ 5 %, at tt | 0.89 % | tt | 4.11 % | extracted leaves | alias1g |
| ground_pedestal, 30 samples | ±25 mV | -21.4 mV | ff_hot | 3.6 mV | extracted leaves | pedestal |
| ground_pedestal_fast_cold, 30 samples | ±25 mV, ff at -40 C | -22.7 mV | ff_hot at -40 C | 2.3 mV | extracted leaves | pedestal |
| ground_track_bandwidth_hot_low_supply, GRAIL to HOLDG | ≥ 1000 MHz, ss at 3.0 V, 85 C, rail 1.98 V, GRAIL 0.15 V | 1071 MHz | that crossing | 71 MHz | extracted leaves | groundbw |
| powerdown_grail_tone, 50 mV at 100 MHz on GRAIL | ≤ 100 nA, at ff_hot | 56.6 nA | ff_hot | 43.4 nA | extracted leaves | powerdown |
| wakeup_outg_excess, OUTG over HOLDG from ENA to READY | ≤ 50 mV | 35.7 mV | ff_hot | 14.3 mV | extracted leaves | wakeup |

Each drawn leaf has its own configuration, which checks its DRC and LVS and runs its row
with only that leaf extracted, and the assembled macro's configuration runs the alias rows
and two project rows on its whole flat extraction.

| row | configuration | limit | worst | where | margin | netlist | bench |
|---|---|---|---|---|---|---|---|
| 100 MHz alias against a quarter of the input | watrail_macro | ±1 dB | -0.415 dB | ff_hot | 0.585 dB | whole macro | alias100m |
| 100 MHz ground-rail alias on OUTG against half of the input | watrail_macro | ±1 dB | -0.328 dB | ff_hot | 0.672 dB | whole macro | ground100m |
| ground_leak_100mhz_macro, rail tone in 2 (OUTG - OUT) | watrail_macro | ≤ 5 % | 0.96 % | ss_cold | 4.04 % | whole macro | alias100m |
| phase_lag_macro, PHIB after PHI at the hold edge | watrail_macro | 0 to 15 ps | 2.05 ps | ss_cold | 2.05 ps | whole macro | phase |
| track-mode bandwidth, the divider extracted | watrail_divider | ≥ 400 MHz | 1918 MHz | tt | 1518 MHz | divider extracted | trackbw |
| the same on the project's extraction of the divider | watrail_divider | ≥ 400 MHz | 1897 MHz | tt | 1497 MHz | project extraction | trackbw_project |
| 100 MHz ground-rail alias, the ground divider extracted | watrail_gdivider | ±1 dB | -0.187 dB | ff_hot | 0.813 dB | ground divider extracted | ground100m |
| the same on the project's extraction of the ground divider | watrail_gdivider | ±1 dB | -0.2825 dB | ff_hot | 0.7175 dB | project extraction | ground100m_project |
| 100 MHz alias, the clock driver extracted | watrail_clkdrv | ±1 dB | -0.331 dB | ff_hot | 0.669 dB | driver extracted | alias100m |
| decoupling capacitance at 1 MHz | watrail_decap | ≥ 45 pF | 49.45 pF | tt | 4.45 pF | extracted | decap |

The two wake-up rows came with a new start-up injector in the bias and new power-down
clamps in the buffer (finding S3 and review finding D5). The ground channel's rows came
with it (findings G1 to G6), and three of them changed the rail channel too: the dividers
share their capacitors, the switch is 44/0.5, and the macro has 50 pF of decoupling
(`doc/failures/ground-channel-matching.md`).

The model's rows compare the real-number model, with values from block runs at each
corner, against the transistors on one tone for each channel, and hold the divider's
flatness that the model's own values give (`doc/model.md`). `doc/failures/model-agreement.md`,
`doc/failures/model-on-signoff-extraction.md` and `doc/failures/model-ground-channel.md`
give the versions run before. The sequencer's rows run on its RTL, around the model, and on
its own place and route with the stock OpenROAD flow (`doc/blocks.md` gives the test's cases
and the flow's corners and constraints).

Eight planted faults are caught, by nine fault entries: the buffer layout's pair finger (LVS of the buffer), the rail
divider's trim capacitor typed 16.1 um for 10.1 um in its schematic (LVS of the divider) and drawn 12.1 um
for 10.1 um (`divider_compensation`, and `model_divider_flatness` through the model's ratio_hf), the
ground divider's trim typed 17.1 um for 11.1 um (LVS of the ground divider) and drawn 13.1 um
(`ground_divider_flatness`), the PHIB pull-up typed at a tenth of its width (LVS of the driver), the
driver's branch NMOS drawn and typed at its undrawn size of 30.5 um (`driver_skew`), and the sequencer's
state register without its asynchronous clear (`sequencer_reset`). The patches are in `tests/faults/`.

| row | limit | worst | where | margin | bench |
|---|---|---|---|---|---|
| model_agreement, model against transistors on OUT at 400 MHz | ±0.5 dB | -0.071 dB | ff_hot | 0.429 dB | model |
| model_agreement_tight, the same against the model's budget | ±0.2 dB | -0.071 dB | ff_hot | 0.129 dB | model |
| model_ground_agreement, the same on OUTG's ground-rail tone | ±0.5 dB | -0.129 dB | ff_hot | 0.371 dB | model |
| model_divider_flatness, model's ratio_hf against ratio_dc | ±0.1 dB | -0.044 dB | ff_hot | 0.056 dB | model_divider |
| sequencer_bench, failed checks around the model | 0 | 0 | tt parameters | met | seqbench |
| sequencer_reset, outputs unknown after reset | 0 | 0 | 640 input cases | met | seqreset |
| sequencer_setup_slack | ≥ 0 ns | 9.247 ns | slow corner | 9.247 ns | seqflow |
| sequencer_hold_slack | ≥ 0 ns | 0.118 ns | fast corner | 0.118 ns | seqflow |
| sequencer_route, router violations | 0 | 0 | routed layout | met | seqflow |

Each drawn block also has its own configuration, which checks its DRC and LVS and runs its
one row with only that block extracted. The figures below are from
`signoff run signoff/watrail_sampler.toml`, `signoff/watrail_buffer.toml` and
`signoff/watrail_bias.toml`, as `.ci/run` calls them. The buffer's configuration also
plants a layout fault (`tests/faults/buffer_pair_finger.patch`, one INP finger drained
onto MIRROR), which its LVS catches.

| configuration | row | limit | tt | ss_cold | ff_hot | DRC, LVS |
|---|---|---|---|---|---|---|
| watrail_sampler | track-mode bandwidth | ≥ 400 MHz | 1771 MHz | 1791 MHz | 1836 MHz | 0 errors, match |
| watrail_buffer | phase margin | ≥ 60 deg | 77.5 deg | 85.5 deg | 70.6 deg | 0 errors, match |
| watrail_bias | bias current 1 us after the event | ≥ 4 uA | 10.0 uA | 7.0 uA | 14.0 uA | 0 errors, match |

The track-mode bandwidths from RAIL take both HOLD and RAIL against VSSA.

The hold-node noise is an estimate. ngspice has no periodic noise analysis, and the kit
gives a fully-on nfet_g5v0d10v5 a negative thermal term, so .noise cannot count the switch.
Every source that reaches HOLD in track is thermal, and the hold capacitor is HOLD's only
capacitance, so the sampled noise is taken as kT/C. The sum of the positive .noise terms
(32.4 uV at tt) leaves the switch out and lies below kT/C. The table gives the holdnoise
run's ktc_uv at its worst corner (47.7, 42.1 and 52.1 uV at tt, ss_cold and ff_hot, from
each run's post.log); the stretch row `hold_noise_estimate` reads the sum (36.9 uV at ff_hot).

`doc/datasheet.md` is the macro's datasheet.

The shortest bench of each block was also run once at seven crossings of the
specification's ranges, outside CI, with `make crossings`. `doc/crossings.md` records the
figures.

## Use

Set up and run the main figure (the 1 GHz alias at the typical corner) on a fresh clone:

    make alias1g

and the ground channel's (the 1 GHz ground-rail alias on OUTG):

    make ground1g

Pass the tests (unit tests of the measurements and the sequencer):

    make test

Run the sequencer's reset test and its place and route (into `build/seqflow/`):

    make seqreset
    make seqflow

Build the leaves' and the macro's layouts with the macro's LEF (Magic, into
`build/layout/`), their pictures in `doc/`, and the runs at the crossings of the
specification's ranges:

    make layout
    make pictures
    make crossings

Run the real-number model's records at tt (its aliased gain from 10 MHz to 2 GHz with
transistor points from 100 MHz to 2 GHz, and a periodic rail droop rebuilt in equivalent
time), and draw their pictures in `doc/`. `doc/model.md` describes the model and gives the results:

    make model-sweep
    make model-droop
    make model-plots

Run the model's agreement with the transistors and the sequencer's bench around the model,
and draw the datasheet's curves from the last whole `signoff run` (matplotlib):

    make model CORNER=ss_cold
    make seqbench
    make datasheet-plots

`.ci/run` installs what it needs, builds the sequencer and the layouts, calls `make test`
and then runs `signoff run` on every configuration in `signoff/`: the models configuration
of every row (`watrail.toml`), one configuration for each drawn leaf, and the assembled macro
(`watrail_macro.toml`), whose DRC, LVS and LEF checks and alias rows run on the whole
layout. The models configuration runs on six workers beside the others on two.

`signoff` is the sign-off command this project needs; it is installed on the build
machine and is not part of this repository. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Layout of the repository

| path | contents |
|---|---|
| `netlist/` | one subcircuit a block, and `watrail.spice`, the analog macro with both channels and its wire loads |
| `layout/` | one Magic script a leaf, `watrail.tcl` for the assembled macro and its LEF, and `common.tcl`, the drawing primitives they share; `make layout` builds them into `build/layout/` |
| `rtl/` | `watrail_seq.sv`, the wake-up sequencer, and `watrail_model.sv`, the real-number model of the macro around it |
| `flow/` | the sequencer's ORFS configuration, SDC, flow script and timing and power session |
| `bench/` | ngspice benches, one a row, and the two harnesses they include |
| `tools/watrail_meas.py` | the sine fit, ground-estimate leak, wake-up time, release check, noise sum and model agreement that ngspice cannot make |
| `tools/watrail_params.py` | the model's values from its block simulations (`bench/model_params.sh`) |
| `tools/model_records.py`, `tools/model_plots.py` | the model's sweep and droop records and their pictures |
| `tools/layout_png.py` | renders a layout's GDS to the small PNG in `doc/` (`make pictures`) |
| `tools/watrail_extract.py` | the project's extraction of a drawn block, and the loads of the macro's own wires (`--wires`) |
| `tools/project_cells.py` | swaps the project's extraction into a netlist of cells, for the command benches that run on it |
| `tests/` | unit tests, their inputs in `tests/cases/`, the sequencer's directed and reset tests, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and corners, and the pending list |
| `doc/` | design review, blocks and sequencer, the real-number model, design failures and run times |

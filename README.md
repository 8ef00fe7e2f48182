# watrail

watrail is an on-die supply-noise sampler, a hard macro on SKY130. It watches the 1.8 V
core rail and reproduces disturbances up to 1 GHz, aliased to about 100 kHz, on an analog
pad. A compensated divide-by-four brings the rail to a quarter, a CMOS transmission-gate
sampler with half-size dummies holds it on a 1 pF MIM capacitor, and a unity-gain Miller
buffer drives the pad. A 1 GHz rail tone sampled at 0.9999 MHz appears on the pad as a
100 kHz tone at the track-mode gain. The macro sleeps below 100 nA and wakes in about
0.53 us under a SystemVerilog sequencer.

```
 RAIL ──┬─[R1 = 3R ‖ C1]──┬── MID ──[TG sampler + dummies]── HOLD ──[buffer, unity gain]── OUT ── 1 pF pad
        │                 │                 │ PHI, PHIB        │ Chold 1 pF
        │            [R2 = R ‖ C2]          │                  │
        │                 FOOT ─[NMOS footswitch, ENA]─ VSSA
 CKIN ──[clock driver: CKIN or not CKREL, level shifter, matched PHI/PHIB drivers]── PHI, PHIB
 ENIN ──[enable channel: level shifter, off without VDDD]── ENA, ENAB ── footswitch, bias, buffer
 CLK_SYS, RST_N, EN, SETTLE[7:0], CKIN ──[watrail_seq]── ENIN (EN_ANALOG), CKREL (CK_RELEASE), READY
```

The analog blocks use g5v0d10v5 devices on a 3.0 to 3.6 V supply (VDDA). The driver's
input gates and the sequencer run from the 1.8 V logic supply (VDDD).

## Results

Every figure below is from the schematic (no block is laid out yet). All come from one
whole `signoff run signoff/watrail.toml`, as `.ci/run` calls it on a fresh clone, and are
the values it leaves in `build/signoff/watrail/spec/values.csv`. The bench named in the
last column made each one. The pedestal row draws 30 fixed-seed mismatch samples at each
corner. Open items are in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| 1 GHz alias against the AC gain (dB) | ±1, at tt | -0.62 | | | alias1g |
| 100 MHz alias against a quarter of the input (dB) | ±1 | -0.54 | -0.47 | -0.62 | alias100m |
| track-mode bandwidth (MHz) | ≥ 400 | 3107 | 3191 | 3133 | trackbw |
| wake-up to within 2 mV (us) | ≤ 2 | 0.53 | 0.53 | 0.53 | wakeup |
| power-down current, VDDA and RAIL (nA) | ≤ 100, at ff_hot | | | 20.4 | powerdown |
| active power at 1 MHz (mW) | ≤ 2, at tt | 0.61 | | | power |
| pedestal, \|mean\| + 3 sigma (mV) | ≤ 25 | 23.2 | 23.1 | 23.8 | pedestal |
| buffer phase margin (deg) | ≥ 60 | 85.3 | 90.8 | 79.9 | bufloop |
| bias current 1 us after the event (uA) | ≥ 4 | 10.0 | 7.0 | 14.0 | biasstart |
| hold-node noise, estimate from .noise (uV rms) | reported | 33.3 | 27.8 | 38.5 | holdnoise |

The project's own rows hold the fixes of the design review: the supply-order currents
(0.11 and 20.9 nA with VDDD off, 16.3 nA with VDDA off), the PHIB lag at the hold edge
(9.1 to 10.1 ps), the enable shifter's contention time (3.1 ns at ss_cold and 3.0 V), the
wake-up with SETTLE = 0 (0.53 us at ss_cold) and the hold-node coupling (0.65 %).

The hold-node noise is an estimate. ngspice has no periodic noise analysis, and the kit
gives a fully-on nfet_g5v0d10v5 a negative thermal term, so the estimate sums only the
device terms that are positive and prints kT/C of the hold capacitor (64 uV) beside it.

## Use

Set up and run the main figure (the 1 GHz alias at the typical corner) on a fresh clone:

    make alias1g

Pass the tests (unit tests of the measurements and the sequencer):

    make test

`.ci/run` installs what it needs, builds everything, calls `make test` and then runs
`signoff run` on every configuration in `signoff/`.

`signoff` is the sign-off command this project needs; it is installed on the build
machine and is not part of this repository. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Layout of the repository

| path | contents |
|---|---|
| `netlist/` | one subcircuit a block, and `watrail.spice`, the analog macro with its wire loads |
| `rtl/` | `watrail_seq.sv`, the wake-up sequencer |
| `bench/` | ngspice benches, one a row, and the two harnesses they include |
| `tools/watrail_meas.py` | the sine fit, wake-up time and noise sum that ngspice cannot make |
| `tests/` | unit tests, their inputs in `tests/cases/`, and the sequencer's directed test |
| `signoff/` | the sign-off configuration, the locked limits and corners, and the pending list |
| `doc/` | design review, blocks and sequencer, design failures and run times |

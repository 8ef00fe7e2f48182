# Run times

Times of one run of each bench on one thread, from the whole CI (`bash .ci/run` on a fresh
clone with an empty HOME, `signoff run` on eight workers) of the design with the 1.8 pF
sampler and the redrawn buffer, before the bench model_divider was added. Each is the span
between the first and the last file written in the run folder, so it is wall time with
eight runs sharing the machine.

| bench | corner | time | note |
|---|---|---|---|
| model | each corner | 442 to 488 s | four parameter decks, the model in Icarus and the transistors at 400 MHz |
| alias1g | each corner | 449 to 484 s | 11.4 us at steps of at most 25 ps, with the ac reference; every corner for hold_coupling |
| seqbench | tt | 301 s | the parameter decks at tt, then the bench around the model |
| holdstep | each corner | 135 to 139 s | |
| alias100m | each corner | 118 to 122 s | 11.4 us at steps of at most 100 ps |
| release | tt | 84 to 85 s a run | one release point a run, three runs |
| wakeup | each corner and condition | 61 to 74 s | |
| power | tt | 69 s | |
| seqflow | tt | 69 s | OpenROAD on two threads |
| powerdown | ff_hot | 41 s | 22 us at steps of at most 1 ns |
| driver | each corner | 33 to 36 s | VDDA of the corner, 3.0 V and 3.6 V |
| pedestal | each sample | 26 to 36 s | 120 samples of 3.1 us over three corners and ff_hot at -40 C, 949 s from the first to the last |
| bufloop | each corner | 24 to 25 s | |
| seqreset, supplyorder, holdnoise, biasstart, trackbw, trackbw_project | each corner | 3 s or less | |

That CI took 36 min 42 s of wall time with nothing else running: the `spec` check of
`signoff/watrail.toml` 1089 s and its `faults` check 1026 s, over the 30 minutes that CI
aims at. The fault `divider_c2_digits_model` took 17 minutes of that, since it reran the
model bench at three corners on a share of the workers. Its row, model_divider_flatness,
now reads the bench model_divider, which runs the parameter script's AC deck alone
(a few seconds a corner) and gives the same figure as the model bench. The whole CI of
that design then took 20 min 51 s on a fresh clone with nothing else running: `spec` 1098 s
and `faults` 71 s.

Outside CI, `make model-sweep` took 39 minutes on one thread and `make crossings` 11 minutes,
both beside other runs (spans of their run folders).

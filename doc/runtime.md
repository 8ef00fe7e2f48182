# Run times

Times of one run of each bench on one thread, from the whole
`signoff run signoff/watrail.toml -j 6` on the 8-core build machine, with the sampler,
buffer and bias extracted. Each is the span between the first and the last file written
in the bench's run folder, so it is wall time with six runs sharing the machine.

| bench | corner | time | note |
|---|---|---|---|
| alias1g | tt | 5 min 17 s | 11.4 us at steps of at most 25 ps, with the ac reference |
| alias100m | each corner | 81 s | 11.4 us at steps of at most 100 ps |
| release | tt | 65 s for three runs | one release point a run, 8.5 us |
| wakeup | tt | 43 s | |
| power | tt | 53 s | |
| driver | tt | 28 s | three runs, VDDA of the corner, 3.0 V and 3.6 V |
| powerdown | ff_hot | 23 s | 22 us at steps of at most 1 ns |
| bufloop | tt | 21 s | |
| pedestal | all | 9 min 23 s | 120 mismatch samples of 3.1 us over the corners and the crossing at -40 C, shared among the six workers |
| supplyorder, holdnoise, biasstart, trackbw | each corner | 2 s or less | |

The benches of the model and the sequencer were timed the same way in the whole CI run
below (eight workers, while the model's records ran beside it), one run before the last.

| bench | corner | time | note |
|---|---|---|---|
| alias1g | tt | 5 min 44 s | for comparison with the table above |
| model | each corner | 287 to 296 s | three parameter decks, the model in Icarus and the transistors at 400 MHz |
| seqbench | tt | 155 s | the parameter decks at tt, then the bench around the model |
| seqflow | tt | 97 s | OpenROAD on two threads (budget 15 minutes) |
| seqreset | tt | 4 s | |

alias1g, the longest single run, stays under its 15-minute budget on one thread.

The model's parameter script has since taken on the holdstep deck (about 2.5 minutes a
corner). Timed with `signoff sim` on two threads, the model bench now takes 6.5 to 7.5
minutes a corner against its 15-minute budget, seqbench 4.5 minutes and `make model-sweep`
29 minutes. The fault `divider_c2_digits_model` reruns the model bench at every corner, so
it adds about three model runs to the `faults` check. The whole CI was not rerun with them.

The whole CI (`bash .ci/run` on a fresh clone, with an empty HOME, running `signoff run` on
all four configurations) took 13 min 27 s of wall time on 8 cores with nothing else
running. The `spec` check of `signoff/watrail.toml` took 686 s and its `faults` check 71 s.
It stays under its 30-minute budget.

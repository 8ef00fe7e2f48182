# Run times

Times of one run of a bench on one thread, from the whole CI (`bash .ci/run` on a fresh
clone, `signoff run` on eight workers) of the design with both channels. Each is the span
between the first and the last file written in the run folder, so it is wall time with
eight runs sharing the machine.

| bench | corner | time | note |
|---|---|---|---|
| ground1g | tt | 1143 s | 11.4 us at steps of at most 25 ps, with the ac reference |
| alias1g | each corner | 951 s at the shortest | the same, every corner for hold_coupling |
| model | each corner | about 15 min | the first version of the ground channel's bench, on one thread beside other benches |
| ground100m | each corner | 313 to 354 s | 11.4 us at steps of at most 100 ps |
| alias100m | each corner | 285 to 299 s | |
| driver | each corner and supply | 51 to 67 s | |
| bufloop | each corner | 34 to 39 s | |
| holdnoise, supplyorder, seqreset, biasstart, trackbw, trackbw_project, groundbw, groundbw_project | each corner | 8 s or less | |

These spans are from the second CI of this design, which ran with `make crossings` beside
it on two threads. The folders of the other benches hold files that signoff writes when the
whole check ends, so their spans do not give a run's time and are left out.

The whole CI of this design took 36 min 7 s of wall time on a fresh clone with an empty
HOME and nothing else running: the `spec` check of `signoff/watrail.toml` 1908 s and its
`faults` check 134 s. That is over the 30 minutes that CI aims at, and it is recorded here as
a miss. The second channel doubled the analog devices that every bench of the macro
simulates, so the model bench went from about 8 to about 15 minutes a corner and alias1g
from about 8 to about 13, and the new ground1g, at tt, takes as long as alias1g. The CI
spent 247 minutes of user CPU time in all. The model's time-out went from 15 to 25 minutes.

The previous design, with one channel, took 20 min 51 s (`spec` 1098 s, `faults` 71 s).

Outside CI, `make crossings` on the two-channel design ran for more than 40 minutes beside
the second CI and had not finished when this record was written. `make model-sweep` took 39 minutes on one thread on the one-channel design and
has not been run on this one.

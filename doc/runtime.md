# Run times

CPU times of one run of each bench on one thread, measured with
`signoff sim signoff/watrail.toml BENCH --corner CORNER -j 1` on the 8-core build machine.
The whole CI (`bash .ci/run` on a fresh clone, with the whole `signoff run`) took 4 min 11 s
of wall time and 30 min 15 s of CPU time on 8 cores.

| bench | corner | CPU time | note |
|---|---|---|---|
| alias1g | tt | 3 min 47 s | 11.4 us at steps of at most 25 ps, with the ac reference |
| alias100m | tt, ss_cold, ff_hot | 60 to 78 s | 11.4 us at steps of at most 100 ps |
| wakeup | tt, ss_cold, ff_hot | 61 to 71 s | two runs, SETTLE of 24 and 0 |
| pedestal | each corner | about 9 min | 30 mismatch samples of 3.1 us, 3 min of wall time on 3 threads |
| power | tt | 31 s | |
| powerdown | ff_hot | 13 s | 22 us at steps of at most 1 ns |
| driver | tt | 84 s | three runs, VDDA of the corner, 3.0 V and 3.6 V |
| bufloop | tt | 9 s | |
| supplyorder | tt | 2.5 s | |
| holdnoise | tt | 2.0 s | |
| biasstart | tt | 1.8 s | |
| trackbw | tt | 1.6 s | |

alias1g, the longest single run, stays under its 15-minute budget on one thread, and the
whole CI stays under its 30-minute budget on 8 cores.

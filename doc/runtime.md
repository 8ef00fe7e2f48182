# Run times

Times from the whole CI (`bash .ci/run` on a fresh clone with an empty HOME) of the design
with every leaf drawn and the macro assembled. `.ci/run` runs `signoff/watrail.toml` on six
workers and, beside it, the leaf and macro configurations one after another on two, so
every run shares the machine with seven others.

The whole CI took 98 min 54 s of wall time and 607 min of user CPU time, and passed. That is over the 30 minutes that CI aims at, and it
stands in `signoff/pending` as a miss. The extracted leaves made every transistor run of the
macro slower than on the schematics with estimated wires. The clock driver's extraction has
159 devices, one a finger, against 55 in its schematic, and the decoupling capacitor 42
against one. The two 1 GHz benches and the model bench went past the 25 minutes that the
model had, so each now has 45 minutes a run. The design before the leaves were drawn took
36 min 7 s with `signoff/watrail.toml` alone on eight workers.

| bench | configuration | corner | time | note |
|---|---|---|---|---|
| alias1g | watrail | tt | 1471 s | 11.4 us at steps of at most 25 ps, with the ac reference |
| ground1g | watrail | tt | 1773 s | the same on GRAIL |
| model | watrail | each corner | over 25 min | timed out at 25 min in a first CI of this design |
| alias100m | watrail | each corner | 398 to 426 s | |
| alias100m | watrail_clkdrv | each corner | 222 to 353 s | driver extracted, the rest schematic |
| ground100m | watrail_gdivider | each corner | 484 to 599 s | |
| ground100m_project | watrail_gdivider | each corner | 110 to 126 s | |

Each time is the span between the first and the last file written in the run's folder.
The other benches' folders in this CI give spans far longer than a run (4217 s for
holdstep, whose runs are short), so those folders were written to before their runs
started, and their spans are left out.

The first CI of this design stopped on a command bench that hung on the sequencer's
co-simulation (`bench/project_extraction.sh` did not yet write the project's root into the
harness) and on the model bench's 25 minute limit. Both were fixed before the CI above.

The whole CI of the design whose trackbw takes RAIL against VSSA stopped with ground1g at
tt unfinished after its 45 minutes, on a host where alias1g at tt took 2504 s in the same
run. Both 1 GHz benches now have 90 minutes a run. The whole CI after that change (`bash
.ci/run` on a fresh clone, empty HOME) passed in 116 min 3 s of wall time and 714 min of user
CPU time; in it alias1g took 1514, 1791 and 1932 s at tt, ss_cold and ff_hot, ground1g
1859 s at tt and model 1986 to 2068 s, each the span of its run folder.

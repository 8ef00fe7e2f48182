# Run times

Times from the whole CI (`bash .ci/run` on a fresh clone with an empty HOME and
`../shared` beside it) of the design with every leaf drawn and the macro assembled.
`.ci/run` runs `signoff/watrail.toml` on a worker for each core, at most eight (eight here),
and, beside it, the leaf and macro configurations one after another on two.

The whole CI of 6ff0a78 passed in 52 min 7 s of wall time, on 8 cores. The models
configuration took 2791 s for its rows and 248 s for its faults; the other eight
configurations had all ended within 31 minutes. The whole CI of 5a877e5, which adds to it only
the eight-worker cap, the KLU setting gathered into one included file and documents, passed in 53 min 15 s with
every configuration's values.csv equal to those of 6ff0a78; its models configuration took
2804 s for its rows and 296 s for its faults. That is still over the 30 minutes that CI aims
at, and it stands in `signoff/pending` as a miss.

| bench | configuration | runs | sum of run times | longest run |
|---|---|---|---|---|
| alias1g | watrail | 3 | 4222 s | 1456 s (tt) |
| model | watrail | 3 | 3958 s | 1327 s (tt) |
| pedestal | watrail | 120 | 4954 s | 55 s |
| ground1g | watrail | 1 | 1726 s | 1726 s |
| ground100m | watrail | 3 | 713 s | 251 s |
| driver | watrail | 5 | 633 s | 134 s |
| seqbench | watrail | 1 | 601 s | 601 s |
| alias100m | watrail | 3 | 574 s | 195 s |
| wakeup | watrail | 5 | 465 s | 98 s |
| powerdown | watrail | 2 | 464 s | 298 s |
| release | watrail | 3 | 403 s | 137 s |
| holdstep | watrail | 3 | 386 s | 132 s |
| every bench | watrail | 180 | 19502 s | |
| alias100m, ground100m, phase | watrail_macro | 9 | 2033 s | 274 s |
| ground100m, ground100m_project | watrail_gdivider | 6 | 544 s | 113 s |
| alias100m | watrail_clkdrv | 3 | 297 s | 103 s |

Each time is the span between the first and the last file written in the run's folder.

## What was changed to get there

The whole CI of bc6d43c passed here in 116 min 3 s of wall time and 714 min of user CPU
time, with the models configuration on six workers; on another host the same design did not
finish within 7200 s (`doc/failures/ci-runtime-timeout.md`). Its runs summed to about
37400 s in the models configuration alone, and the 120 pedestal runs to about 14850 s of
them. Three changes brought the whole CI to the time above.

**Steps for the signal.** ngspice shortens its step at every source edge and wherever its
truncation error asks, so a ceiling on the step adds points only where the signals move too
slowly to need them. The
benches with DC inputs (pedestal, wakeup, power) now cap it at 500 ps in place of 100 ps,
the rail-step bench (holdstep) at 250 ps in place of 50 ps, and the 100 MHz tone benches
(alias100m, ground100m, release) at 250 ps in place of 100 ps, 40 steps to the tone's
period as the 1 GHz benches take at 25 ps. The 1 GHz benches and the model's decks keep
their steps: model_hold.sp at 100 ps in place of 20 ps moved t_aperture_s from 143 to 159 ps
and turned pedestal_slope's sign (`bench/model_hold.sp` run on the tt folder of the CI of
bc6d43c). The figures at tt, from the CI of bc6d43c and from `signoff sim signoff/watrail.toml
BENCH --corner tt` with the new steps (and KLU):

| bench | step ceiling | row | before | after |
|---|---|---|---|---|
| pedestal | 100 to 500 ps | pedestal, 3 sigma bounds (mV) | -10.861, +12.823 | -10.859, +12.820 |
| pedestal | | ground_pedestal, 3 sigma bounds (mV) | -18.778, +2.636 | -18.777, +2.636 |
| wakeup | 100 to 500 ps | wakeup (us), out_excess (mV), vbp_undershoot (V), outg_excess (mV) | 0.5314, 21.32, 0.1183, 29.2 | 0.5314, 21.32, 0.1184, 29.2 |
| power | 100 to 500 ps | active_power (mW) | 1.40802 | 1.40801 |
| holdstep | 50 to 250 ps | hold_coupling_step (%) | 2.514 | 2.519 |
| release | 100 to 250 ps | release_first_sample at 654, 200 and 744 ns (mV) | -0.063, -0.383, -0.281 | -0.054, -0.393, -0.302 |
| alias100m | 100 to 250 ps | alias_100mhz (dB), ground_leak_100mhz (%) | -0.3887, 0.774 | -0.3901, 0.781 |
| ground100m | 100 to 250 ps | ground_alias_100mhz (dB) | -0.2643 | -0.2667 |

Three pedestal runs of the CI of bc6d43c (tt sample 1, ss_cold sample 1, ff_hot at -40 C
sample 6), run again with ngspice alone at each ceiling, gave these errors on OUT and OUTG
(mV) and times (s, with other runs beside them):

| run | 100 ps | 250 ps | 500 ps | 1 ns |
|---|---|---|---|---|
| tt, sample 1 | -1.6200, -14.993 (100 s) | -1.6301, -15.011 (52 s) | -1.6199, -14.993 (39 s) | -1.6257, -15.011 (34 s) |
| ss_cold, sample 1 | -1.8683, -13.185 (119 s) | -1.8637, -13.158 (66 s) | -1.8681, -13.178 (46 s) | -1.8601, -13.169 (43 s) |
| ff_hot at -40 C, sample 6 | 1.6685, -5.522 (115 s) | 1.6682, -5.523 (61 s) | 1.6693, -5.522 (49 s) | 1.6683, -5.525 (37 s) |

**KLU.** Every configuration asks ngspice for its KLU solver (`signoff/ngspice.toml`, which
each includes). On the first 2 us of alias1g, run from the tt folder of the CI of bc6d43c
with each solver side by side, KLU took 308 s against 388 s, its factor time 36 s against 61 s. `signoff sim` of
alias1g and ground1g at tt with KLU gave the figures of that CI. On one pedestal deck, run
without signoff's init file, KLU took 72 s against 83 s with the same errors. Two kinds of
figure moved with the solver alone, and both are read within ngspice's tolerance:
powerdown_grail_tone at ff_hot, 56.60 nA with KLU against 59.34 nA with the default solver
(the deck of the CI of 6ff0a78 run both ways), and the model's pedestal slopes and
agreement at tt, by up to 0.1 dB (`doc/model.md`).

**Workers.** The models configuration now has a worker for each core in place of six, so
that the cores that the block configurations free when they end are used.

The other figures of the whole CI of 6ff0a78 against that of bc6d43c, in every
configuration: each row moved by at most 0.003 dB, 0.03 % of the tone, 0.03 mV,
0.005 % of coupling, 0.0003 V, 0.001 nA or 0.0001 us, or not at all, except
powerdown_grail_tone (above) and the model's rows: model_agreement from -0.0312 to -0.0032 dB
and model_ground_agreement from -0.0419 to +0.0546 dB at tt, and each by at most 0.0034 dB at
ss_cold and ff_hot.

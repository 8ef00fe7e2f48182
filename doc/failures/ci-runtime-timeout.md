# The whole CI went past two hours

The whole CI of the design whose track bandwidth is taken against VSSA passed here in
116 min 3 s, and on another host it did not finish within its 7200 s. It had used 714 min of
CPU time on 8 cores, and the models configuration alone kept six workers busy for
107 minutes.

Cause: most transistor runs stepped far finer than their signals need. The pedestal bench
has DC inputs, yet it held every step under 100 ps for 3.1 us, and its 120 runs (30 samples
at three corners and at ff, -40 C) took about a third of all the CPU time. The wake-up and
power benches, also DC, did the same, the rail-step bench held 50 ps, and the 100 MHz tone
benches took 100 steps to the tone's period where the 1 GHz benches take 40. ngspice cuts
the step at every source edge and wherever its truncation error asks, so the ceiling only
adds points where the signals move too slowly to need them.

Fix: each bench caps the step for its fastest signal: 500 ps on the DC benches, 250 ps on
the rail-step bench and on the 100 MHz tone benches (40 steps to the period). The 1 GHz
benches keep 25 ps and the model's decks 20 and 50 ps (model_hold.sp at 100 ps moved
t_aperture_s from 143 to 159 ps). Every configuration solves with KLU, and CI gives the
models configuration a worker for each core. The whole CI of 6ff0a78 then passed in
52 min 7 s. `doc/runtime.md` gives the figures before and after each change.

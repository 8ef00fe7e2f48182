# Buffer clamps released with the output sink off

In power-down the buffer held STAGE1 at VSSA, so its output sink (xmdrive) was off when ENA rose. OUT starts at VSSA and HOLD at RAIL, from which HOLD falls with the divider's time constant, so the buffer first drives OUT up with its output source alone. The loop can stop OUT only once the first stage and the Miller capacitor have lifted STAGE1 from VSSA to the sink's threshold, and OUT passes HOLD in that time. The overshoot does not scale with the bias current. With the 0.42/10 start-up injector and the old clamps, OUT still rose to 0.90 V, 0.43 V above HOLD, at tt (scratch wakeup run on the schematic bias and buffer).

The clamp on STAGE1 is now a PMOS to VDDA, gated by ENA. Asleep, the sink then holds OUT at VSSA together with the OUT clamp, and at wake-up it is conducting, so OUT comes up as the first stage pulls STAGE1 down with the loop closed.

That clamp alone drew 87 uA at tt and 119 uA at ff_hot asleep (buffer alone, INP at RAIL, scratch transient). With STAGE1 at VDDA the INP device conducts backwards into TAIL, and the INN device, whose gate sits on OUT at VSSA, passes that current on into MIRROR and the loads. An 8/0.5 footswitch (xmfoot) on ENA now opens the loads' common source asleep. Both loads sit on it, so the mirror ratio is kept, but its drop of 5 mV at tt and 8 mV at ff_hot lifts the balance point of STAGE1 with it. In the bufloop bench on the schematic the offset moved from 0.075, 0.203 and -0.097 mV to -0.003, 0.167 and -0.263 mV at tt, ss_cold and ff_hot, and the phase margin from 81.7, 89.5 and 74.7 deg to 81.4, 89.2 and 74.4 deg. A 4/0.5 footswitch dropped twice as much and moved the offset by up to 0.34 mV.

In the wakeup bench (extracted sampler and bias, buffer schematic) OUT now rises at most 13.4, 8.3 and 25.2 mV above HOLD before the clock release, at tt, ss_cold and ff_hot. The largest excess before READY, 24.0, 21.7 and 28.0 mV, comes at hold edges after the release, where the PHI edge rings HOLD against VSSA.

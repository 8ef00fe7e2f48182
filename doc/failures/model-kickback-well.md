# Kickback read together with the well's feedthrough

The model's kickback is taken from the holdstep bench by the holdstep row's own measurement: HOLD's move from 1 ns after PHI falls to the end of each hold, regressed on HOLD − OUT 1 ns after PHI falls, with HOLD taken against VSSA. Taken as it stands, that measurement gives 10.6 % at tt (`signoff sim signoff/watrail.toml holdstep --corner tt`), three times the move seen on a 400 MHz tone.

Each rail step of the bench lands 5 ns before a hold edge. The sampler's well follows the step through its filter (pole near 4.5 MHz at tt) during the hold that follows, and couples about 0.6 % of the 50 mV step onto HOLD. Those 0.3 mV are as large as the kickback and take the sign of the step, so the regression counted them as kickback. HOLD kept moving long after the buffer had settled, with the well's time constant.

The bench now also writes MID, the well and VSSA. The parameter script takes feedthrough_mid · MID + feedthrough_well · WELL (each against VSSA) out of HOLD and out of OUT alike before the same regression, so HOLD − OUT at the edge stays as measured. At tt the kickback is then 3.28 %, and HOLD's move ends within 20 ns of the edge. The result leans on the well's coupling (10 % more feedthrough_well gives about 20 % less kickback), so the coupling ratios must be measured at the held level (see the note on the parameter decks).

The hold_coupling_step row reads the same waveform without the correction, so its figure holds the well's path as well as the kickback: 10.6 % at tt on that sampler, against its 3.5 %. On the 1.8 pF sampler it reads 2.49 % at tt (note on the sampler's hold coupling), and the model's kickback 1.86 % (`doc/model.md`).

# Parameter decks measuring away from the held state

Four of the model's values were measured in a state that the macro is never in. Two showed up when the decks moved onto the harnesses' supply network, and two had been there before.

## HOLD floating in the hold-mode AC runs

With the switch open, the AC operating point leaves HOLD where leakage puts it: 0.82 V at tt and 0.18 V at ff_hot, against held levels of 0.45 V and 0.495 V. The junction and gate capacitances behind the coupling ratios moved with it. feedthrough_well read 0.606 % at tt and 0.569 % at ff_hot, against 0.574 % and 0.605 % at the held level, and through it the kickback moved by 0.3 to 0.6 points. model_ac.sp now holds HOLD at its track level through 10 Mohm in the hold-mode runs. At 1 MHz that resistor loads HOLD by under 2 % in quadrature, which leaves the real part of each ratio unchanged to 0.02 %.

## HOLD against node 0

VSSA now reaches the macro through 0.5 ohm and 0.5 nH, and the divider's current bounces it at high frequencies. Read against node 0, the track response at tt fell 3 dB at 1.40 GHz. Read against VSSA, as the hold capacitor holds it, it falls 3 dB at 2.18 GHz. With the first figure the model's 400 MHz alias came out 0.20 dB lower (an Icarus run of bench/model_tb.sv on the two parameter sets, against the same transistor record). Every inner node of the parameter decks is now read against VSSA.

## Buffer slew

The steepest slope of OUT on the 0.5 V step of model_buffer.sp came at the input's edge, where the step couples a spike of a few mV straight onto OUT (48 V/us at tt, 51 V/us with VSSA on its package), while the slewing part of the edge rises at 37.7 V/us. The slew is now the steepest slope between the edge's 10 % and 90 % crossings.

## Bias start

On the package inductance, the hold source of model_buffer.sp returned its step current through VSSA, the copy current of the bias moved by up to 25 % on the 0.5 V steps, and t_bias_s read 3.4 us, the time of the last step. The source now sits on VSSA like the hold capacitor, and the bias settling is judged up to the first step only.

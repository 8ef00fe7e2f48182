# Bias current low at the high-resistor cold corner

The first cut used 4/2 NMOS units in the beta multiplier, which put the pair in moderate inversion, so the current followed 1/R² of the source resistor as well as the cold mobility. biasstart at ss_cold (resistors high, -40 C, 3.0 V) read 5.94 µA against the 6 µA target with 10.1 µA at tt. The units were widened to 32/1 (nf = 4), which brings the pair close to weak inversion, where the current goes roughly as 1/R. With the resistor changed to 2.85 µm by 49.5 µm for 10 µA at tt, ss_cold reads 7.0 µA and ff_hot 14.0 µA.

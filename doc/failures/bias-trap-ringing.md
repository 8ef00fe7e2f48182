# False gate current in the biasstart transient

With ngspice's default trapezoidal integration, biasstart at ss_cold showed the bias block's VDDA current sinking by about 1.3 µA over the first microsecond after the enable step, while the mirrored current stayed flat. The 50 Ω enable nodes sat 0.1 to 0.4 mV off their source, which is a slowly decaying false gate current left by the integration and not a circuit effect. The bench now sets `method=gear`, and the block current then settles together with the mirrored current at every corner.

# Buffer supply current over budget

With ten 4/2 units in the output current source, the buffer drew 123 µA from VDDA at tt in the bufloop testbench, against a budget of 120 µA. The source's drain sits near OUT, almost 3 V below VDDA, while the bias diode it copies sits about 1.5 V below, so channel-length modulation adds about 3 % to the mirrored current. The source was cut to nine units (36/2) and the output nfet to nine fingers (36/1), which keeps the current density of the mirror load and therefore the systematic offset. The buffer now draws 111 µA at tt.

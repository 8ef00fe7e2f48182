# Buffer phase margin with a long mirror load

The mirror load was lengthened from 4/1 to cut its share of the pedestal spread. With a 16/4 load and the 5.2 kΩ nulling resistor, the phase margin in the bufloop testbench fell from 80° to 65° at ff_hot, and with a 12/6 load it fell to 57°. The two load gates add about 0.3 pF to MIRROR, which brings the mirror pole down from about 900 MHz to between 35 and 50 MHz, close to the 30 MHz unity-gain frequency. The pole-zero pair of the mirror path then takes 15 to 20° of phase.

Sizing xmdrive as nine units of the new load, so that STAGE1 would sit exactly at the load's gate voltage, was worse. Nine 15/5 units put 1.4 pF on STAGE1 and lower the output pole, and the phase margin fell to 38° at tt and 33° at ff_hot.

The load is now 15/5, and xmdrive keeps a 1 µm channel at nine times the load's W/L (27/1 in nine fingers). STAGE1 then stays within about 30 mV of the load's gate voltage, and the systematic offset stays under 0.3 mV. The nulling resistor was raised to about 10 kΩ (0.69 × 20 µm), which brings the left-half-plane zero down near the unity-gain frequency to make up the lost phase. The phase margin is now 81.7° at tt, 89.5° at ss_cold and 74.7° at ff_hot. With the bias current forced to 6 µA at ff_hot, it is 65°, against 73° with the old load.

# Buffer bandwidth at low bias current

With a 0.5 pF Miller capacitor (16 × 16 µm) and a 3.1 kΩ nulling resistor (0.69 × 5.5 µm), the loop's unity-gain frequency fell to 19.5 MHz in the bufloop testbench at ss_cold when the bias current was set to 6 µA, the low end of the bias block's range. The input pair's gm follows the square root of the tail current, so the gain-bandwidth product drops with the bias. The Miller capacitor was reduced to 0.45 pF (15 × 15 µm) and the nulling resistor raised to 5.2 kΩ (0.69 × 10 µm), which places the zero just below the output pole and recovers the phase lost at ff_hot. The unity-gain frequency is now 23 MHz at ss_cold with 6 µA, and the phase margin is at least 72° at ff_hot between 6 and 14 µA.

The later 15/5 mirror load moved these figures (see the note on the mirror pole). With the bias forced to 6 µA at ff_hot the phase margin is now 65°, not 72°, and the sign-off corners give at least 73° on the extracted buffer (`signoff run signoff/watrail_buffer.toml`).

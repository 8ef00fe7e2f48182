# Blocks

The analog macro `watrail` (`netlist/watrail.spice`) instantiates five leaf subcircuits and
adds the estimated wire loads between them. Each leaf is one file in `netlist/`, with the
reason for each device size beside the device.

| block | ports | function |
|---|---|---|
| watrail_divider | RAIL MID FOOT ENA VSSA | R1 of three 5 kΩ res_high_po units, R2 of one, each 2.85 um wide; C1 and C2 on cap_mim_m3_1 with C2 reduced by the hold capacitor, buffer input and MID wiring; 400/0.5 footswitch; ENA keeper gated from RAIL |
| watrail_clkdrv | CKIN CKREL ENIN VDDD VDDA VSSA PHI PHIB ENA ENAB | CKIN or not CKREL in 1.8 V gates, cross-coupled shifter, PHI and PHIB from one shifter output; enable shifter that defaults off without VDDD |
| watrail_sampler | RAIL MID HOLD PHI PHIB VSSA | 40/0.5 NMOS and PMOS pass gate, 20/0.5 dummies on the HOLD side, PMOS wells on MID, 1 pF MIM hold capacitor |
| watrail_buffer | INP INN OUT VBP ENA ENAB VDDA VSSA | two-stage Miller op-amp, PMOS input pair of 30 um² a device, 0.45 pF Miller capacitor with a res_high_po nulling resistor, output pulled to VSSA in power-down |
| watrail_bias | ENA ENAB VBP VBN VDDA VSSA | 10 uA beta multiplier with a res_high_po source resistor, start-up with series switches, power-down clamps |

The buffer brings its inverting input out as INN. The macro ties INN to OUT, so the buffer
senses at the pad, and the bufloop bench breaks the loop there with Tian's method.

No device in the sampler uses its RAIL port any longer, because the PMOS wells moved from
RAIL to MID (see the design review, finding S2). The port is kept so that the macro's
wiring matches the plan.

## Sequencer

`rtl/watrail_seq.sv` wakes the macro. EN low, or RST_N low, clears it asynchronously.

| state | EN_ANALOG | CK_RELEASE | READY | leaves when |
|---|---|---|---|---|
| OFF | 0 | 0 | 0 | EN has passed the two-flop release synchroniser |
| SETTLING | 1 | 0 | 0 | max(SETTLE, MIN_SETTLE) CLK_SYS cycles have passed |
| RUN | 1 | 1 | after the first synchronised CKIN fall that is more than RELEASE_GUARD cycles after release | EN falls |

| parameter | value | meaning |
|---|---|---|
| MIN_SETTLE | 24 | least settling count, 480 ns at 50 MHz |
| RELEASE_GUARD | 3 | CLK_SYS cycles after release in which a synchronised CKIN fall is ignored |

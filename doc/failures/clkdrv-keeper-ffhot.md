# Enable channel: ENA came up high at ff_hot with VDDD at 0 V

The first keeper was a pull-down on the ENA side of the enable shifter, its gate tied to VDDA. Made from four 0.42/20 devices in series to keep its current low, it lost to the shifter PMOS at ff_hot with VDDD at 0 V, because the undriven complement node floated near 2 V and left that PMOS half on, so ENA settled at VDDA in a scratch copy of the driver testbench. With two devices in series it held ENA low but drew 2.5 to 2.8 uA whenever ENA was high. The keeper is now a 0.42/1 pull-down on the ENA side gated by the complement node, with two 0.42/20 PMOS in series pulling the complement node up, so the undriven latch always falls to ENA low and draws 0.65 to 0.95 uA only while ENA is high.

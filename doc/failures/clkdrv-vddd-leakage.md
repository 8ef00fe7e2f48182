# Clock driver: 94 nA from VDDD in power-down at ff_hot

The powerdown testbench read 93.8 nA from VDDD at ff_hot, more than four times the 20.4 nA that VDDA and RAIL draw together. An operating point of the driver alone in the power-down state (ENIN and CKREL low, VDDD at 1.98 V, 85 C) put nearly all of it in two PMOS that are off with the whole of VDDD across them. The top PMOS of the NOR, gated by relb, drew 59 nA, and the PMOS of the second enable inverter, with en low, drew 37 nA. The 1.8 V PMOS at minimum length is a poor switch at this corner, because a 1/0.15 device leaks 52 nA at 1.98 V where a 1/0.18 leaks 2.5 nA and a 1/0.25 only a few pA. The off NMOS of the release inverter, the clock inverter and the first enable inverter leak 10 to 30 pA each and stay at minimum length. Both PMOS now have l = 0.25, and their widths were raised by 5/3 to keep the edges (5.6/0.25 and 1.4/0.25). VDDD now draws 0.05 nA at ff_hot, the PHIB lag at the hold edge moves by 0.6 ps at most over the corners and supplies, and ENA comes at most 30 ps later.

With VDDD at 0 V the leaky PMOS also discharged clkb and en, which nothing drives in that state and which the shifter NMOS couple upwards while VDDA ramps. These nodes now take more than 10 us to decay. The driver testbench, which averages 50 ns after the ramp, reads i_vdda_novddd_na = 11.8 nA at ff_hot (5.2 nA before) against 4.8 nA once settled, and supply_order_no_vddd rose from 20.9 to 22.6 nA. At ss_cold the clock latch without VDDD now comes to rest with PHI high instead of low, which moves supply_order_no_vddd from 0.11 to 0.61 nA. The latch has no preferred state without VDDD, and either state is harmless because ENA stays low.

# Stopped-high clock hid a lost clear in the reset test

The first reset test drove each case's CLK_SYS to its stopped level in an initial block at time 0. Run against the planted fault `tests/faults/seq_sync_clear.patch`, it caught 380 of the 480 stopped and floating cases. In 100 of the 160 stopped-high cases the drive changed CLK_SYS from x to 1 while the clear was already low. Icarus takes that change as a rising edge, so the register block without its asynchronous clear was cleared through it and its outputs read 0. A real clock held high from power-up gives no such edge.

The stopped level is now the declared start value of the case's CLK_SYS variable, which raises no event. The same fault then leaves all three outputs unknown in all 480 stopped and floating cases (`unknown_outputs = 1440`), and the clean RTL gives 0.

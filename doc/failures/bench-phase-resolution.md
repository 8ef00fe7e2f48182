# PHIB lag read in whole picoseconds

The first `bench/phase.sp` took the lag as the difference of two `meas ... when` times near 1.15 us. Those times are printed to seven digits, so the lag came out as 6.0, 2.0000000001 and 7.9999999998 ps in the macro's configuration, a 1 ps grain on a 0 to 15 ps row. The lag is now one trig-targ measure between the two edges, which reads 6.014 ps at tt.

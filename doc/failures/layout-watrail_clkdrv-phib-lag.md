# PHIB lag over its limit on the drawn clock driver

The first drawn clock driver gave skew_fall_ps = 14.1 at tt, 11.2 at ss_cold and 16.5 at ff_hot in `signoff sim signoff/watrail.toml driver`, where the schematic gave 8.6 at tt. The PHI and PHIB paths are drawn as mirror images, and the top cell's own wiring on the two branch nodes is nearly equal (18.5 fF on ckn, 20 fF on ckp). Most of the 64 fF that the project's extraction puts on ckn, and of the 69 fF on ckp, comes from the generated devices' strips beside their gates and sources.

In a copy of the driver testbench at ff_hot with the extracted capacitors of one net removed at a time, the lag fell to 4.1 ps without those on ckn and rose to 23.8 ps without those on ckp, about 0.19 ps/fF on ckn against 0.11 ps/fF on ckp. The branch inverter that drives ckn is slower to carry added load than the pass gate that drives ckp, so equal wiring on both nodes moves PHIB later. The top cell's own wiring on ckn, 18.5 fF in all and already mirrored with ckp's, could recover at most about 3.5 ps if it were removed entirely, so the drawing alone could not bring the lag back with margin.

The branch inverter's NMOS, which sets the lag at the hold edge, is now 33 um instead of 30.5 um in the schematic and the layout. The drawn driver gives 4.9, 8.5 and 10.9 ps at ss_cold, tt and ff_hot, and 4.9 to 10.9 ps with VDDA at 3.0 and 3.6 V at each corner.

The schematic alone now gives 0.4 ps at ss_cold and 6.7 ps at ff_hot, so the drawn driver, not the schematic, should be simulated wherever the lag matters.

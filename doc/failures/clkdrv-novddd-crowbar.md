# Clock driver: 50 uA from VDDA with VDDD at 0 V

With VDDA up and VDDD at 0 V, neither pull-down of the clock shifter conducts, and both shifter nodes rose until the cross-coupled PMOS cut off at about VDDA less one threshold. The first buffer inverter then sat at a mid-level input and drew about 50 uA at tt and 70 to 80 uA at ff_hot, seen in a scratch copy of the driver testbench with the second driver copy. A small cross-coupled NMOS pair (0.42/1) was added to the clock shifter, which makes it a full latch that always rests at the rails without static current. The testbench now prints i_vdda_novddd_na, which is under 6 nA at ff_hot.

# ENA floats up when VDDA is absent

With VDDA at 0 V and RAIL at 1.98 V (supplyorder bench, ff_hot), RAIL drew 0.99 uA against the 100 nA row. The footswitch was open in name only: every driver of ENA sits on the missing VDDA, so nothing held the node, and leakage from FOOT lifted ENA to 0.27 V, where the 400 um footswitch conducts about 1 uA at 85 C.

A keeper of two 0.42/20 NMOS in series, gated from RAIL, now holds ENA at VSSA whenever RAIL is up. It draws well under 1 uA from the ENA driver while the macro is awake. The same bench then reads 16 nA.

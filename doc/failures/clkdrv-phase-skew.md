# Clock driver: PHIB lagged PHI by 83 ps at the track edge

The first cut of the clock driver gave skew_rise_ps = 83 and skew_fall_ps = -1 in the driver testbench at tt, and once the two branches were balanced at tt the hold-edge skew still spread over 23 ps between ss_cold at 3.0 V and ff_hot at 3.6 V. The inverter of the PHIB branch was too weak for its driver, and the stage ahead of the split had 400 to 500 ps edges, so each branch switched at its own threshold on a slow slope. The buffer ahead of the split is now a taper of three stages ending in 14/0.5 and 35/0.5, the PHIB branch inverter is sized against the pass gate for a lag of about +7 ps, and a cross-coupled pair at a fifth of the driver size ties PHI to PHIB. The skew now stays between 2 and 13 ps at every corner and at the crossings with VDDA of 3.0 and 3.6 V.

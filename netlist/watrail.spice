* watrail analog macro
.subckt watrail VDDA VSSA VDDD RAIL CKIN CKREL ENIN OUT

xdriver CKIN CKREL ENIN VDDD VDDA VSSA PHI PHIB ENA ENAB watrail_clkdrv
xdivider RAIL MID FOOT ENA VSSA watrail_divider
xsampler RAIL MID HOLD PHI PHIB VSSA watrail_sampler
xbias ENA ENAB VBP VBN VDDA VSSA watrail_bias
* the buffer senses at the pad
xbuffer HOLD OUT OUT VBP ENA ENAB VDDA VSSA watrail_buffer

* estimated wire loads
* The sampler's HOLD (metal 4) and the buffer's INP (metal 2), and the bias's VBP and the
* buffer's, sit at other heights in the drawn blocks, so the wires that join them are
* estimated until the macro's own layout draws them.
cwire_hold HOLD VSSA 10f
cwire_vbp VBP VSSA 20f
* MID is a short met2 run from the divider to the sampler
cwire_mid MID VSSA 20f
cwire_phi PHI VSSA 15f
cwire_phib PHIB VSSA 15f
* ENA crosses the macro to the footswitch, bias and buffer
cwire_ena ENA VSSA 40f
cwire_enab ENAB VSSA 30f
cwire_out OUT VSSA 30f

.ends watrail

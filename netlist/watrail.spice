* watrail analog macro
.subckt watrail VDDA VSSA VDDD RAIL GRAIL CKIN CKREL ENIN OUT OUTG

xdriver CKIN CKREL ENIN VDDD VDDA VSSA PHI PHIB ENA ENAB watrail_clkdrv
xbias ENA ENAB VBP VBN VDDA VSSA watrail_bias
xdecap VDDA VSSA watrail_decap

* rail channel
xdivider RAIL MID FOOT ENA VSSA watrail_divider
xsampler RAIL MID HOLD PHI PHIB VSSA watrail_sampler
* the buffer senses at the pad
xbuffer HOLD OUT OUT VBP ENA ENAB VDDA VSSA watrail_buffer

* ground channel, a copy of the rail channel's sampler and buffer on the same PHI and PHIB
xgdivider RAIL GRAIL MIDG ENA VSSA watrail_gdivider
xsamplerg RAIL MIDG HOLDG PHI PHIB VSSA watrail_sampler
xbufferg HOLDG OUTG OUTG VBP ENA ENAB VDDA VSSA watrail_buffer

* estimated wire loads
* The samplers' hold nodes (metal 4) and the buffers' INP (metal 2), and the bias's VBP and
* the buffers', sit at other heights in the drawn blocks, so the wires that join them are
* estimated until the macro's own layout draws them.
cwire_hold HOLD VSSA 10f
cwire_holdg HOLDG VSSA 10f
* VBP runs from the bias to both buffers
cwire_vbp VBP VSSA 40f
* MID and MIDG are short met2 runs from each divider to its sampler
cwire_mid MID VSSA 20f
cwire_midg MIDG VSSA 20f
* PHI and PHIB run from the driver, between the channels, to both samplers
cwire_phi PHI VSSA 30f
cwire_phib PHIB VSSA 30f
* ENA crosses the macro to both dividers' footswitches, the bias and both buffers
cwire_ena ENA VSSA 60f
cwire_enab ENAB VSSA 40f
cwire_out OUT VSSA 30f
cwire_outg OUTG VSSA 30f

.ends watrail

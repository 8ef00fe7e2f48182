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

* wires between the blocks
* Each load is the net's capacitance in the assembled macro's own wires, to the substrate and
* to every other wire, lumped to VSSA (tools/watrail_extract.py --wires on
* build/layout/watrail). The leaves' own wiring is in their extractions, and the macro's
* configuration simulates its whole extraction in place of these.
cwire_hold HOLD VSSA 1.3f
* HOLDG runs under GRAIL's metal 5
cwire_holdg HOLDG VSSA 1.5f
cwire_mid MID VSSA 2.1f
cwire_midg MIDG VSSA 2.1f
cwire_vbp VBP VSSA 30.5f
cwire_phi PHI VSSA 23.3f
cwire_phib PHIB VSSA 22.3f
cwire_ena ENA VSSA 41.0f
cwire_enab ENAB VSSA 48.3f
* OUT and OUTG include their runs to the macro's edge
cwire_out OUT VSSA 23.2f
cwire_outg OUTG VSSA 23.4f

.ends watrail

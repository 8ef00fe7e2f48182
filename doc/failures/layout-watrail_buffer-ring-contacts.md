# Ring contacts and channel offset in the buffer layout

The input pair row and the VDDA row above it place their PMOS cells so that neighbours share one n-tap ring bar. In a trial of the pair row with the generator's own top-bar contacts (`viagt 100`) on every cell, each cell's first-metal bar stopped 0.025 um short of its ring corner, so a 0.05 um gap was left at every joint. `signoff run signoff/watrail_buffer.toml --only drc,lvs -j 2` (DRC has no corner) reported 5 of KLayout's m1.2 and 30 of Magic's met1.2 along y = 25.51 um. The cells are now generated without ring contacts, and one metal1 bar is drawn over each top bar with an mcon at every cell centre in the pair row and every 1 um in the VDDA row. The bar must be 0.3 um tall to cover the 0.29 um mcon pads. A 0.28 um bar left 5 nm steps at the pads, which gave 10 of m1.2 and 34 of met1.2 where the VDDA risers leave the bar.

A cell generated with gate contacts on one side only (`botc 0` or `topc 0`) does not have its channel at the cell's origin. The channel moves towards the side without contacts, by 0.155 um in the nfet and 0.18 um in the pfet, and the ring bar on that side comes 0.655 um from the channel instead of 0.965 um (nfet) or 1.01 um (pfet). The first cut assumed a centred channel, and the drain tie of xmload1 ran up past the gate pads 0.05 um from each (2 of m1.2 and 10 of met1.2 around (8.0, 10.37) in the same run). The `device` procedure now records where the channel lies, and every strap and tie is placed from it.

# Well gaps between thick-oxide PMOS in the clock driver layout

The first clock driver layout placed each row of 5 V PMOS with 0.7 um between neighbouring guard rings, as the NMOS rows are placed. The generator draws each device's n-well 0.33 um beyond its ring, so neighbouring wells on VDDA stood 0.04 um apart instead of merging. `signoff run signoff/watrail_clkdrv.toml --only drc,lvs -j 2` reported 16 of KLayout's nwell.2a and, in Magic's rules, 25 of nwell.2a, 29 of nwell.8 and 42 of hvi.5, all in the gaps of the top tier and of the two output rows. The 1.8 V PMOS, whose wells reach 0.18 um beyond their rings, had the same gaps on VDDD.

One n-well rectangle is now drawn under each row of thick-oxide PMOS, under the long keeper pair and under the 1.8 V group. The rectangles reach a few nanometres past the generated wells' edges. Rectangles that stopped exactly at the computed edges left 3 nm slivers, which still gave nwell.2a in both checkers.

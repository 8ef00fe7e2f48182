# Negative capacitance on the NOR's series node

With DRC and LVS clean, `make build/layout/watrail_clkdrv/watrail_clkdrv.extracted.spice` stopped with "negative capacitance between VSSA and m1_9114_14177". The node was norint, which a first-metal jumper in the top cell carried from the drain strip of xm5 to the source strip of xm6 across both rings and the VDDD well. Magic's hierarchical extraction subtracts the substrate capacitance that a parent's wire loses over a child's shapes, and over the well and the ring bars this correction was larger than the jumper's own capacitance to the substrate, so the flattened total to VSSA came out negative.

The jumper now runs on second metal with a via on each strip. The extraction then completes, and pex passes.

# Sampler well resistor extracted short as a snake

The first layout drew the well filter resistor (res_high_po, 0.35 µm by 100 µm) with the kit generator as one snake of four 25 µm legs (`nx 4 snake 1`). LVS failed because Magic extracted it as L = 96.23 µm against 100 µm in the schematic. That is 3.8 % short, well outside the 1 % that the match allows, because the three bends count as fewer squares than the generator's length parameter assumes.

The resistor is now five straight 0.35 µm by 20 µm segments (`nx 5`, no snake) joined in series by metal1 at alternate ends. Each segment extracts as l = 20, the match merges the chain to 100 µm, and the schematic keeps its single xrwell. The block is 0.8 µm wider, and the resistor is still shorter than the hold capacitor column.

# Project extraction of the ground divider refused

The first layout of the ground divider drew its seven MIM capacitors with the generator's full top-plate contact cover (`ccov 100`). It passed DRC and LVS, but signoff refused the project's extraction because "it holds 266.4 fF of wiring, under half of the 599.3 fF that Magic finds" (`signoff run signoff/watrail_gdivider.toml --only drc,lvs,pex -j 2`). Magic counts metal 4 over metal 3 across each top plate, which the plate shields, and the divider is almost all capacitor. This false term was 51.1 fF on each 24 um square and 11.6 fF on the trim, 318 fF in all, which is more than the block's real wiring.

The contacts of every capacitor now cover 70 % of the plate width (`ccov +70`), on the side from which the top plate is wired. The capacitors and their model are unchanged. Magic's plate term falls to 223.5 fF, and the project's extraction holds 256.9 fF, which signoff accepts. The margin is about 9 fF, so wiring that is removed from the block later can bring the refusal back.

A first placement also put the RAIL riser 0.37 um from the left column's bottom plates. Metal 3 wider than 3 um needs 0.4 um (m3.3cd in KLayout's deck, met3.3d in Magic's), and the capacitor block now starts 0.1 um further right.

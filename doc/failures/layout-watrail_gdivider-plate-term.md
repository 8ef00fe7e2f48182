# Project extraction of the ground divider refused

The ground divider draws its seven MIM capacitors with the generator's full top-plate contact cover. It passes DRC and LVS, but signoff refused the project's extraction because "it holds 266.4 fF of wiring, under half of the 599.3 fF that Magic finds" (`signoff run signoff/watrail_gdivider.toml --only drc,lvs,pex -j 2`). Magic counts metal 4 over metal 3 across each top plate, which the plate shields, and the divider is almost all capacitor. This false term was 51.1 fF on each 24 um square and 11.6 fF on the trim, 318 fF in all, which is more than the block's real wiring.

Contacts over 70 % of each plate would have lowered the term to 223.5 fF and let the extraction through with about 9 fF to spare. The full cover was kept instead, because the change served only the check. The ground divider is simulated on signoff's own extraction, the command bench `ground100m_project` reads the locked row on the project's extraction, and the refusal is a 'tool:' item in `signoff/pending`.

A first placement also put the RAIL riser 0.37 um from the left column's bottom plates. Metal 3 wider than 3 um needs 0.4 um (m3.3cd in KLayout's deck, met3.3d in Magic's), and the capacitor block now starts 0.1 um further right.

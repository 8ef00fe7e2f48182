# Divider extraction refused for its MIM plate term

The first divider layout placed its seven MIM capacitors as the generator draws them, with contacts over the whole top plate. `signoff run signoff/watrail_divider.toml --only drc,lvs,pex -j 2` passed DRC and LVS and refused the project's extraction: "it holds 189 fF of wiring, under half of the 503.4 fF that Magic finds".

Magic counts metal 4 over each plate's contact as coupling to the bottom plate. That term was 51.1 fF on each 24 um square and 9.7 fF on the trim, 316 fF in all, which is more than the block's real wiring. `tools/watrail_extract.py` drops it, so the remainder fell under half of Magic's total.

The capacitors are now generated with their contacts over 40 % of each plate (`ccov +40`), on the side that faces the column gap, where the top plates are connected. The term falls to 21.5 fF a square and 133 fF in all, and signoff accepts the extraction with 184.8 fF of wiring. The kit's model of the capacitor depends only on its w and l, so the electrical design is unchanged.

# Divider extraction refused for its MIM plate term

The divider's seven MIM capacitors are placed as the generator draws them, with contacts over the whole top plate. `signoff run signoff/watrail_divider.toml --only drc,lvs,pex -j 2` passed DRC and LVS and refused the project's extraction: "it holds 189 fF of wiring, under half of the 503.4 fF that Magic finds".

Magic counts metal 4 over each plate's contact as coupling to the bottom plate. That term was 51.1 fF on each 24 um square and 9.7 fF on the trim, 316 fF in all, which is more than the block's real wiring. `tools/watrail_extract.py` drops it, so the remainder fell under half of Magic's total.

Drawing the contacts over 40 % of each plate (the generator's `ccov`) brought the term down to 133 fF and signoff then accepted the extraction. That version was not kept, because it changes the capacitors' top-plate connection only to satisfy the check. The divider keeps full contact cover and is simulated on signoff's own extraction, as the sampler is. The command bench `trackbw_project` reads the locked row again on the project's extraction, and the refusal stands in `signoff/pending` as a 'tool:' item.

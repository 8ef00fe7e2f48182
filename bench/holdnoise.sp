watrail holdnoise: hold-node noise in track, the .noise terms and kT/C
.include ../netlist/watrail.spice
.include watrail_awake.inc

vrailsrc rail_src 0 dc {vrail} ac 1
vgrailsrc grail_src 0 dc {vgrail}

* Sparse rather than KLU, which breaks .noise. The kit's fully-on nfet_g5v0d10v5
* gives a negative thermal term, so the sum of the positive contributions leaves the
* switch out. The estimate is kT/C of the hold capacitor, which the post prints beside
* that sum: every source at HOLD in track is thermal, and the hold capacitor is HOLD's
* only capacitance.
.options sparse

.control
noise v(xmacro.hold) vrailsrc dec 20 1k 10g 1
setplot noise2
print all > noise_terms.txt
.endc
.end

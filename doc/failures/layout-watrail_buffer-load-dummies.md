# Load-row dummies missing from the buffer schematic

The mirror loads were redrawn as one generated nfet of six 7.5/5 fingers in the order dummy, xmload1, xmload2, xmload2, xmload1, dummy. The first run with the schematic unchanged, `signoff run signoff/watrail_buffer.toml --only drc,lvs -j 2`, passed DRC and failed LVS. It counted 6 nfet_g5v0d10v5 in the layout against 5 in the schematic (parallel ones as one), found an extra gate and body on VSSA, and left MIRROR unmatched. Each dummy has both strips on MIRROR and its gate on VSSA, and the LVS did not drop them as shorted devices.

The schematic now holds the two dummies as xmdummy3 and xmdummy4 (MIRROR VSSA MIRROR VSSA) with the junction areas that the row gives them, and LVS matches all 16 devices. Because the fingers share their strips, xmload1 and xmload2 now have half of each strip on either side (ad and as of 2.175 um² each), where the schematic had kept the 4.35 um² source of a separate two-finger device.

# Start-up injector drove VBP past its operating point

The start-up injector was a 1/1 NMOS gated by the sense node, and it sank over 100 uA from VBP until sense fell. Sense falls only once VBN is close to its operating level, and VBN charges slowly, from the mirror's own current, into the gates of the five 32/1 units. In the wakeup bench at tt on the extracted core, VBP fell to 0.776 V against 1.78 V settled, its fall coupled VBN to -0.20 V through the xmn2 units, and the buffer's output source ran at about four times its current. VDDA drew up to 695 uA against 132 uA settled, and OUT rose to 1.23 V about 20 ns after ENA (finding S3 of the design review).

The injector is now 0.42/10. With sense at VDDA it sinks 7 to 10 uA over the corners, about the reference current, so VBP cannot fall much further than the loop itself takes it. In the wakeup bench (extracted sampler and bias, buffer schematic) VBP's lowest point lies 0.149, 0.169 and 0.118 V below its settled level at tt, ss_cold and ff_hot, against 1.0 V before.

Injector lengths from 5 to 20 um were compared in scratch runs of the wakeup bench on the schematic bias, with the buffer's new clamps (see the buffer wake-up clamp note). A short injector let VBP fall up to 0.30 V below its level (5 um, ss_cold). A long one starts the bias later, so OUT meets HOLD while the bias current is still rising fast, and OUT then rose up to 34 mV above HOLD (20 um, ff_hot). The 10 um device sits between the two. The bias now reaches its current about 190 to 265 ns after the enable step in the biasstart bench, against about 100 ns before, which is still well inside the sequencer's settling count of 480 ns.

# Icarus runs once in an ngspice process

The first alias1g deck ran the .ac reference and then the transient on the same circuit. ngspice printed "This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 12/0" at the second analysis, so the sequencer never woke the macro in the transient.

Icarus's VVP engine can be started once in a process, and every analysis of a circuit with a d_cosim instance starts it. alias1g is now a command bench (`bench/tone1g.sh`, which ground1g shares): its deck runs the transient with the sequencer first, then sources a second circuit (`bench/alias1g_reference.cir`) that has no sequencer, is held awake and tracking by bench sources, and gives the ac reference in the same ngspice run.

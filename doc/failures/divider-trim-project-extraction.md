# Divider compensation trimmed on artefacts

C2 had been trimmed on Magic's extraction of the sampler, which puts about 60 fF on HOLD that the layout does not have (the MIM's own plate term and the shorted dummy's doubled diffusion). On the project's extraction, which drops both, `divider_compensation` read +0.126 dB at tt against ±0.1 dB.

C2 is now trimmed on the project's extraction (bench trackbw_project), together with the sampler's new 1.8 pF hold capacitor and smaller PMOS, from 29.66 um to 22.24 um square. `signoff sim signoff/watrail.toml trackbw_project --corner tt,ss_cold,ff_hot` read -0.002, +0.044 and -0.049 dB with the buffer's earlier drawing, and -0.004, +0.043 and -0.052 dB with the redrawn buffer. On signoff's own extraction, which keeps the artefacts, the same ratio reads -0.20, -0.14 and -0.26 dB (trackbw bench), and the track bandwidth rows there still hold.

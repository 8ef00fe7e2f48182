# The model's rows on signoff's extraction of the 1.8 pF sampler

With the sampler on a 1.8 pF hold capacitor, the model bench still took its parameters
and its transistor run from the netlist that signoff hands it, where the sampler is on
signoff's own extraction. That extraction carries 79.0 fF of metal 4 over metal 3 across
the hold capacitor's top plate on HOLD (signoff/pending, `extraction_difference`), which
the plate shields. `signoff sim signoff/watrail.toml model --corner tt,ss_cold,ff_hot -j 3`
read:

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| model_divider_flatness | -0.201 dB | -0.139 dB | -0.263 dB | ±0.1 dB |
| model_agreement_tight | +0.150 dB | +0.245 dB | +0.036 dB | ±0.2 dB |

The flatness row judged the plate term, not the divider: C2 is trimmed on the project's
extraction, where trackbw_project reads -0.002 to -0.05 dB.

Fix: the model bench, like trackbw_project, swaps the project's extraction of every drawn
block into the netlist (`tools/project_cells.py`, called by `bench/model_params.sh`), for
the parameter decks and for the transistor run alike, and the sampler's layout labels its
well net `well`, which the decks probe. The same command then read:

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| model_divider_flatness | -0.004 dB | +0.043 dB | -0.052 dB | ±0.1 dB |
| model_agreement_tight | +0.095 dB | +0.175 dB | +0.068 dB | ±0.2 dB |

The model still reads high at ss_cold, with 0.025 dB to spare.

# Project-extraction bench without the sequencer

`bench/project_extraction.sh` first served only AC decks. Given `bench/ground100m.sp`, which wakes the macro through the d_cosim sequencer, it copied the harness with `$ROOT` left in the sequencer's path, and nothing set `ROOT` for a command bench. Run alone, `signoff sim signoff/watrail_gdivider.toml ground100m_project --corner tt` ended with "READY never rose". In the first whole CI of the drawn design the same run sat idle until it was stopped, so ground_alias_100mhz_project had no value.

The script now writes each harness it includes into the run folder with the project's root in place of `$ROOT`, and gives ngspice no input. The same run then read -0.241 dB at tt.

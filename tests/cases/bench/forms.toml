include = "signoff/residue.limits.toml"

[library]
cells = ["alc_bank", "residue_amp", "gates", "residue_stage"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[bench]]
name = "settle_two_runs"
deck = "tests/cases/bench/settle_two_runs.sp"

[[bench]]
name = "s_swing"
deck = "benches/s_swing.sp"

[[bench]]
name = "s_swing_two_runs"
deck = "tests/cases/bench/s_swing_two_runs.sp"

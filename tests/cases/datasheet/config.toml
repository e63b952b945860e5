include = "limits.toml"

[[cell]]
name = "iso_baseline"
schematic = "cells/*.spice"
layout = "build/gds/iso_baseline.gds"

[[bench]]
name = "typ"
deck = "drawn.sp"

[[bench]]
name = "ac"
deck = "drawn.sp"

[[bench]]
name = "offset"
deck = "composed.sp"

[[bench]]
name = "model"
command = "python3 model/fit.py"
cell = "iso_baseline"

[[spec]]
name = "peak_window"
figure = "typ.peak_mv"
min = 82.7
max = 153.5
at = {csa_base = [0.6, 1.2]}
unit = "mV"
about = "peak within 30% of the tt peak"

[[spec]]
name = "baseline_mc"
figure = "offset.error_mv"
min = -15
max = 15
samples = 30
statistic = "3sigma"
unit = "mV"
about = "baseline error under mismatch"

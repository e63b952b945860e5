kind = "models"
kit = "sky130"

[models]
no_liberty = "a shaper has no logic arcs"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 70

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = 0

[[spec]]
name = "ac_gain"
figure = "ac.peak_gain_db"
min = 14
unit = "dB"
about = "peak AC gain, extracted"

[[spec]]
name = "fwhm"
figure = "typ.fwhm_ns"
max = 25
unit = "ns"
about = "width at half maximum, extracted"

[[spec]]
name = "offset"
figure = "offset.shift_mv"
max = 0.5
unit = "mV"
about = "baseline move for 5 mV offset, schematic"

[[spec]]
name = "model_peak"
figure = "model.peak_error_pct"
max = 10
unit = "%"
about = "model against the extracted shaper on pulse peak"

[[spec]]
name = "count_loss"
figure = "rate.count_loss_pct"
max = 10
unit = "%"
stretch = true

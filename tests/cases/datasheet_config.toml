[[spec]]
name = "reconstruction_corners"
figure = "recon.error_pct"
max = 5
unit = "%"

[[spec]]
name = "swing"
figure = "swing.swing_mv"
min = 300
unit = "mV"

[[spec]]
name = "swing_fast_low_supply"
figure = "swing.swing_mv"
min = 300
unit = "mV"

[[spec]]
name = "model_agreement"
figure = "model.agreement_pct"
max = 2
unit = "%"

[[spec]]
name = "comparator_offset"
figure = "offset.offset_mv"
max = 5
unit = "mV"
statistic = "sigma"
stretch = true

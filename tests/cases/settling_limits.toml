[[spec]]
name = "freq_low"
figure = "blocks.fmin_ghz"
max = 7.85

[[spec]]
name = "freq_high"
figure = "blocks.fmax_ghz"
min = 8.15

[[spec]]
name = "band_overlap"
figure = "blocks.overlap_pct"
min = 20

[[spec]]
name = "amplitude"
figure = "blocks.amp_mid_mv"
min = 300

[[spec]]
name = "kvco_low"
figure = "blocks.kvco_low_mhz_per_v"
min = 108
max = 132

[[spec]]
name = "jitter"
figure = "model.jitter_ps"

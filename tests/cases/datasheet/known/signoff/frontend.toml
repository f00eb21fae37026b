include = "signoff/frontend.limits.toml"

[[bench]]
name = "tones"
deck = "bench/tones.sp"

[[spec]]
name = "tia_flat_gain"
figure = "tia_gain.phase_5m_deg"
min = -20
max = 20

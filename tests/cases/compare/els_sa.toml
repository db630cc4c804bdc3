# predictions against the sign-off run in tests/fixtures/compare; wake at ff_hot is left out
kit = "sky130"

[devices]
mnl = {w = 3.0, l = 0.3, nf = 2}
mnr = {w = 3.0, l = 0.3, nf = 2}

[predictions]
offset_sigma_mv = 9.1
offset_mean_mv = 1.5

[predictions.tt]
latency_ps = 290.0
droop_pct = 0.3
energy_fj = 210.0
static_na = 0.05
wake_ns = 1.5
restore_residue_mv = 0.4

[predictions.ss_hot]
latency_ps = 360.0
droop_pct = 0.35
energy_fj = 190.0
static_na = 0.4
wake_ns = 1.7

[predictions.ss_cold]
latency_ps = 290.0
droop_pct = 0.4
energy_fj = 185.0
static_na = 0.02
wake_ns = 1.8

[predictions.ff_hot]
latency_ps = 240.0
droop_pct = 0.3
energy_fj = 240.0
static_na = 1.5

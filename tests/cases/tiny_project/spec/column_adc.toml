# Spec file of the tiny project
include = "signoff/limits.toml"
project_rows = "signoff/rows.toml"

[converter]
span_v = 0.8
bits = 10
coarse_steps = 32
fine_codes = 64
fine_codes_below = 16

[timing]
sample_ns = 200
ci_cycles = 32
ci_reset_ns = 15
ci_phase_ns = 35
fine_code_ns = 12.5
guard_ns = 100

[trim]
bits = 4
start_code = 8
step_fraction = 0.009

[budget]
sampling_noise_lsb = 0.13
step_noise_lsb = 0.06
dv_ci_v = 0.25
charge_ns = 25
loop_delay_ns = 5
temp_hot_c = 85
ci_comparator_noise_uv = 120
slope_factor = 1.3
nfet_kp_ua = 250
bias_replicas = 100
step_sigma_cell = 0.005
mci_share = 0.0035
comparator_share = 0.0025
other_share = 0.002
vdda_ua_cell = 8

[optimise]
seed = 3
prune_tolerance = 0.5
polish_evaluations = 0

[templates]
tiny_inverter = "templates/tiny_inverter.spice"

[[variable]]
name = "n_w"
cell = "tiny_inverter"
low = 0.42
high = 4.0
log = true

[[variable]]
name = "p_w"
cell = "tiny_inverter"
low = 0.42
high = 4.0
log = true

[[variable]]
name = "cload"
cell = "tiny_delay"
unit = "F"
low = 5e-15
high = 40e-15

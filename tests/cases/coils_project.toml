# Synthetic configuration for the coil window's tests
include = "tests/cases/coils_limits.toml"

[[spec]]
name = "gain_held_low"
figure = "sparam.s21_low_db"
min = 10.5
unit = "dB"

[[spec]]
name = "low_gain_s11"
figure = "sparam.lg_s11_db"
max = -8
unit = "dB"

[[spec]]
name = "stage_k"
figure = "stability.stage_k_min"
min = 1

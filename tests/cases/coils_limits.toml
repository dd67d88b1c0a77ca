# Synthetic limits for the coil window's tests

kind = "models"
kit = "sky130"

[[spec]]
name = "s21_low"
figure = "sparam.s21_low_db"
min = 10
unit = "dB"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 5
unit = "dB"

[[spec]]
name = "nf_tt"
figure = "noise.nf_db"
max = 3.5
stretch = true
corners = ["tt"]

[[spec]]
name = "power"
figure = "startup.power_mw"
max = 18
corners = ["tt"]

# Limits for the verdict tests
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = { vcm = 1.2 }

[[spec]]
name = "f0"
figure = "ac.f0_khz"
min = 95
max = 105
unit = "kHz"
about = "natural frequency, with the trim code held"

[[spec]]
name = "noise"
figure = "noise.noise_uv"
max = 120
unit = "uV"

[[spec]]
name = "noise_stretch"
figure = "noise.noise_uv"
max = 80
unit = "uV"
stretch = true

[[spec]]
name = "stopband"
figure = "ac.atten_1meg_db"
min = 35
unit = "dB"

[[spec]]
name = "passband"
figure = "thd.gain_10k_db"
min = -0.5
max = 0.5
unit = "dB"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 6
unit = "mV"
samples = 30
statistic = "sigma"
corners = ["tt"]

# Datasheet test limits
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "f0"
figure = "ac.f0_khz"
min = 95
max = 105
unit = "kHz"
about = "natural frequency, with the trim code chosen at 27 C and 3.3 V held"

[[spec]]
name = "h_f0"
figure = "ac.h_f0_db"
min = -3.6
max = -2.4
unit = "dB"
about = "|H| at the measured f0 relative to the DC gain"

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -55
unit = "dBc"
about = "10 kHz sine of 400 mVpp differential"

[[spec]]
name = "noise_stretch"
figure = "noise.noise_uv"
max = 80
unit = "uV"
stretch = true

# Limits with a line that is not key = value
kind = "models"

[[spec]]
name = "f0"
figure = "ac.f0_khz"
min = 95
max 105
unit = "kHz"

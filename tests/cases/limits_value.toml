# Limits with a limit that is not a number
kind = "models"

[[spec]]
name = "f0"
figure = "ac.f0_khz"
min = 95
max = 1o5
unit = "kHz"

# Limits with a row that names no figure
kind = "models"

[[spec]]
name = "f0"
min = 95
max = 105
unit = "kHz"

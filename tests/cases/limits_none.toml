# Limits with corners and no row
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = { vcm = 1.2 }

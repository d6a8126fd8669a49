# Datasheet test configuration
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 6
unit = "mV"
samples = 30
statistic = "sigma"
corners = ["tt"]
about = "output offset with no offset trim"

[[spec]]
name = "model_match"
figure = "model.err_db"
max = 0.5
unit = "dB"
about = "largest |H| difference, Verilog-A DCVC against transistors"

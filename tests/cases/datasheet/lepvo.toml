# Rows and corners of the datasheet tests, with known figures in values.csv and table.md
[[corner]]
name = "tt"
process = "tt"
vdd = 0.6
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 0.55
temp = 0

[[spec]]
name = "vout_typical"
figure = "pump.vout_v"
min = 2.0
unit = "V"
about = "output at 0.6 V in and 5 uA, typical"
corners = ["tt"]
at = {vdd = 0.6}

[[spec]]
name = "ripple"
figure = "pump.ripple_mv"
max = 30
unit = "mV"
about = "output ripple peak to peak at 5 uA, every corner"

[[spec]]
name = "startup"
figure = "pump.startup_us"
max = 20
unit = "us"
about = "0 V to 90% of final output at 0.55 V in, every corner"
at = {vdd = 0.55}

[[spec]]
name = "model_agreement"
figure = "model.error_mv"
max = 60
unit = "mV"
about = "model output against the transistor pump at 0.6 V in and 5 uA"
at = {vdd = 0.6}

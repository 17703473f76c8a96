kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.97
temp = -20

[[spec]]
name = "linearity"
figure = "sweep.error_pct"
max = 3
unit = "%"
about = "Reconstructed photocurrent error, 10 nA to 800 nA"

[[spec]]
name = "comparator_noise"
figure = "noise.input_mv"
max = 0.6
unit = "mV"
corners = ["typical"]
reason = "a typical-corner .noise estimate on the schematic"
about = "Comparator input-referred noise, .noise estimate (rms)"

[[spec]]
name = "trip_sigma"
figure = "trip.offset_mv"
max = 8
unit = "mV"
samples = 3
statistic = "sigma"
corners = ["typical"]
reason = "fixed-seed mismatch runs at the typical corner"
about = "Comparator trip point against Vref, sigma over 3 mismatch runs"

[[spec]]
name = "model_agreement"
figure = "model.error_pct"
max = 3
unit = "%"
about = "Model against transistors at 400 nA"

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "swing"
figure = "swing.swing_mv"
min = 100
unit = "mV"
about = "Swing at the slicer input"

[[spec]]
name = "noise"
figure = "swing.noise_mv"
max = 6
unit = "mV"
about = "Noise at the slicer input"

[[spec]]
name = "yield"
figure = "trim.within_12mv"
min = 0.975
statistic = "mean"
samples = 4
corners = ["slow"]
about = "Share of samples within 12 mV"

[[spec]]
name = "residual"
figure = "trim.residual_mv"
max = 12
samples = 4
corners = ["slow"]
stretch = true
unit = "mV"
about = "Residual after trim"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
samples = 4
corners = ["slow"]
stretch = true
unit = "mV"
about = "Offset before trim"

[[spec]]
name = "agreement"
figure = "model.error_pct"
max = 10
unit = "%"
about = "Model against transistors"

kind = "models"
kit = "sky130"

[[spec]]
name = "dnl"
figure = "linearity.dnl_lsb"
max = 0.5
unit = "LSB"
about = "|DNL|, with mismatch"
samples = 3

[[spec]]
name = "margin"
figure = "linearity.margin_mv"
min = 50
unit = "mV"
about = "Least cascode margin, with mismatch"
samples = 3

[[spec]]
name = "fs_sigma"
figure = "linearity.fs_ma"
max = 0.1
about = "Sigma over mean of full scale"
samples = 3
statistic = "sigma/mean"

[[spec]]
name = "current"
figure = "supply.bias_ma"
max = 0.7
unit = "mA"
about = "Bias current"
corners = ["tt"]
reason = "typical only"

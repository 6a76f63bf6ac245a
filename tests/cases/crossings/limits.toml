kind = "models"
kit = "sky130"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 40
unit = "dB"

[[spec]]
name = "gain_typical"
figure = "amp.gain_db"
min = 40
corners = ["tt"]
reason = "typical alone"

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "image_ratio"
figure = "ac.image_ratio_dbc"
max = -30
unit = "dBc"
at = {temp = [-40, 27, 125]}

[[spec]]
name = "image_ratio_mismatch"
figure = "ac.image_ratio_dbc"
max = -30
unit = "dBc"
at = {temp = [-40, 27, 125]}
samples = 40

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = -15
unit = "dB"
at = {temp = [-40, 27, 125]}

[[spec]]
name = "gate_bias"
figure = "bias.vgate_dev_pct"
max = "fifteen"
unit = "%"
at = {temp = [-40, 27, 125], vdd = [1.1, 1.2, 1.3]}

[[spec]]
name = "ssb_image"
figure = "ssb.image_dbc"
max = -30
unit = "dBc"
stretch = true
corners = ["tt"]

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 84
unit = "dB"
about = "model: SNDR"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"
about = "extracted: DC gain"

[[spec]]
name = "current"
figure = "dc.idd_ua"
at = {load = [1, 2]}
max = 330
unit = "uA"
corners = ["tt"]
reason = "typical only"
about = "transistors: supply current"

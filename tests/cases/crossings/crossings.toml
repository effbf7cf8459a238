kind = "models"
kit = "sky130"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.7
temp = -40
res = "high"
cap = "high"
params = {vddd = 1.7}

[[corner]]
name = "hot"
process = "ff"
vdd = 1.9
temp = 85

[[spec]]
name = "gain_mv_fc"
figure = "gain.gain_mv_fc"
min = 70
max = 130
unit = "mV/fC"

[[spec]]
name = "peaking_ns"
figure = "gain.peaking_ns"
stretch = true
unit = "ns"

[[spec]]
name = "walk_ns"
figure = "walk.walk_ns"
max = 15
unit = "ns"

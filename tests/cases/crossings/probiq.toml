include = "limits.toml"

[[corner]]
name = "hot_low"
process = "ff"
vdd = 3.0
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "cold_bcs"
process = "ss"
vdd = 3.0
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"

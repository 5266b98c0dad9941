include = "limits.toml"

[[corner]]
name = "slow_3v6"
process = "ss"
vdd = 3.6
temp = -40
res = "high"
cap = "high"
params = {vccd = 1.62}

[[corner]]
name = "fast_3v0"
process = "ff"
vdd = 3.0
temp = 125
res = "low"
cap = "low"
params = {vccd = 1.62}

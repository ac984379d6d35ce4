# Crossings of the specification's ranges, run once outside CI by make crossings
include = "signoff/donresi.toml"

# fast and hot at the low supply
[[corner]]
name = "ff_hot_low_supply"
process = "ff"
vdd = 1.62
temp = 125
res = "low"
cap = "low"
params = {vref = 1.2}

# slow transistors against fast passives, cold at the low supply
[[corner]]
name = "ss_cold_fast_passives"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
params = {vref = 1.2}

# fast transistors against slow passives, hot at the high supply
[[corner]]
name = "ff_hot_slow_passives"
process = "ff"
vdd = 1.98
temp = 125
res = "high"
cap = "high"
params = {vref = 1.2}

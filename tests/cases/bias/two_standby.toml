# Standby corners at two different bias points
[[corner]]
name    = "standby_typ_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25
params  = {vpw = -0.30, vnw = 1.30}

[[corner]]
name    = "standby_slow_1p08V_125C"
process = "ss"
vdd     = 1.08
temp    = 125
params  = {vpw = -0.30, vnw = 1.28}

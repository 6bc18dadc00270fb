# Standby corners with VDD - VPW and VNW - VSS at exactly 1.65 V at the fast corner
[[corner]]
name    = "standby_typ_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25
params  = {vpw = -0.33, vnw = 1.53}

[[corner]]
name    = "standby_fast_1p32V_125C"
process = "ff"
vdd     = 1.32
temp    = 125
params  = {vpw = -0.33, vnw = 1.65}

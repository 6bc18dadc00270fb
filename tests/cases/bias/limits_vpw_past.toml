# VDD - VPW 10 mV past the device limit at the second standby corner
[[corner]]
name    = "standby_typ_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25
params  = {vpw = -0.34, vnw = 1.35}

[[corner]]
name    = "standby_fast_1p32V_125C"
process = "ff"
vdd     = 1.32
temp    = 125
params  = {vpw = -0.34, vnw = 1.47}

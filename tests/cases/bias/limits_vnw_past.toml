# VNW - VSS 10 mV past the device limit at the first standby corner
[[corner]]
name    = "standby_fast_1p32V_m40C"
process = "ff"
vdd     = 1.32
temp    = -40
params  = {vpw = -0.30, vnw = 1.66}

[[corner]]
name    = "standby_typ_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25
params  = {vpw = -0.30, vnw = 1.54}

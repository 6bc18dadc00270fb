# No VPW in the standby corner
[[corner]]
name    = "standby_fast_1p32V_125C"
process = "ff"
vdd     = 1.32
temp    = 125
params  = {vnw = 1.47}

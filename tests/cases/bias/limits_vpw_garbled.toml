# VPW given as text
[[corner]]
name    = "standby_fast_1p32V_125C"
process = "ff"
vdd     = 1.32
temp    = 125
params  = {vpw = "-0.30", vnw = 1.47}

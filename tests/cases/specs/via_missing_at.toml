# ============================================================================
# tests/cases/specs/via_missing_at.toml  Inverter with a Via1 that names no place
# ============================================================================
name  = "olive_inv_x1"
kind  = "logic"
sites = 3
ports = ["A", "Y", "VDD", "VSS", "VNW", "VPW"]

[nmos]
w     = 0.74
strip = ["VSS", "A", "Y"]

[pmos]
w     = 1.12
strip = ["VDD", "A", "Y"]

[[gate]]
net    = "A"
column = 1
track  = 6
side   = "left"

[[wire]]
net   = "Y"
layer = "Metal1"
path  = [[2, "n"], [2, "p"]]

[[via]]
net   = "Y"
along = "x"

# ============================================================================
# tests/cases/specs/misspelt_layer.toml  Inverter wired on a misspelt layer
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
layer = "Metl1"
path  = [[2, "n"], [2, "p"]]

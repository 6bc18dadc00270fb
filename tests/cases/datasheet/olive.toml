# ============================================================================
# tests/cases/datasheet/olive.toml  Sign-off rows naming the case cells
# ============================================================================
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name   = "inv_fall"
figure = "bench.fall_ns"
cell   = "olive_inv_x1"
min    = 0.1
max    = 0.9
unit   = "ns"
about  = "fall delay of the case inverter"

[[spec]]
name    = "inv_rise"
figure  = "bench.rise_ratio"
cell    = "olive_inv_x1"
stretch = true
about   = "rise delay over the kit's, reported only"

[[spec]]
name   = "inv_area"
figure = "olive_inv_x1.area_um2"
max    = 8.0
about  = "names no cell, so no datasheet lists it"

[[spec]]
name   = "inv_unrun"
figure = "bench.unrun"
cell   = "olive_inv_x1"
max    = 1.0
about  = "a row with no values yet"

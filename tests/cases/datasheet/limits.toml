# ============================================================================
# tests/cases/datasheet/limits.toml  Included row naming the tap
# ============================================================================
[[spec]]
name   = "tap_supplies"
figure = "supplies.current_a"
cell   = ["olive_tap", "olive_fill_x1"]
max    = 1e-12
unit   = "A"
about  = "current between the supplies of the tap"

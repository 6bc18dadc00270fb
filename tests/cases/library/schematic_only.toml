# ============================================================================
# tests/cases/library/schematic_only.toml  EBUFN X2 declared with an empty layout
# ============================================================================
[library]
cells = ["olive_inv_x1", "olive_nand2_x1", "olive_tap", "olive_fill_x1"]

[[cell]]
name   = "olive_ebufn_x2"
layout = ""

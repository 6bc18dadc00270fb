# ============================================================================
# tests/cases/library/missing_spec.toml  NAND2 spec left out of the cell list
# ============================================================================
[library]
cells = ["olive_inv_x1", "olive_tap", "olive_fill_x1"]

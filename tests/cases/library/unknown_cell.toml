# ============================================================================
# tests/cases/library/unknown_cell.toml  Cell listed without a spec
# ============================================================================
[library]
cells = ["olive_inv_x1", "olive_nand2_x1", "olive_tap", "olive_fill_x1", "olive_nor2_x1"]

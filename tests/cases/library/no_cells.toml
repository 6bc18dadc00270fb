# ============================================================================
# tests/cases/library/no_cells.toml  Library table without a cell list
# ============================================================================
[library]
layout = "build/gds/{cell}.gds"

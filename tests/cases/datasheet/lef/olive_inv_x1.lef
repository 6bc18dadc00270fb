# ============================================================================
# tests/cases/datasheet/lef/olive_inv_x1.lef  INV X1 case size
# ============================================================================
MACRO olive_inv_x1
  CLASS CORE ;
  SIZE 1.44 BY 5.04 ;
END olive_inv_x1

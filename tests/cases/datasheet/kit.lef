# ============================================================================
# tests/cases/datasheet/kit.lef  Kit inverter size for the ratio
# ============================================================================
MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END sg13g2_inv_1

# ============================================================================
# tests/cases/datasheet/lef/olive_tap.lef  Tap case size
# ============================================================================
MACRO olive_tap
  CLASS CORE WELLTAP ;
  SIZE 1.92 BY 5.04 ;
END olive_tap

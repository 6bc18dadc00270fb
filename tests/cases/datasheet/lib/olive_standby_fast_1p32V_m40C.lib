/* ============================================================================
   tests/cases/datasheet/lib/olive_standby_fast_1p32V_m40C.lib  INV X1 case, standby set, fast, leakage only
   ============================================================================ */
library (olive_standby_fast_1p32V_m40C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  cell (olive_inv_x1) {
    area : 7.2576;
    leakage_power () {
      value : 5.555;
      when : "!A";
    }
    leakage_power () {
      value : 6.666;
      when : "A";
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : "VNW";
      pg_type : nwell;
    }
    pg_pin (VPW) {
      voltage_name : "VPW";
      pg_type : pwell;
    }
  }
  cell (olive_tap) {
    area : 9.6768;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pg_pin (VNW) {
      voltage_name : "VNW";
      pg_type : nwell;
    }
    pg_pin (VPW) {
      voltage_name : "VPW";
      pg_type : pwell;
    }
  }
}

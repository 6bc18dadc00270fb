/* ============================================================================
   tests/cases/datasheet/lib/olive_run_typ_1p20V_25C.lib  INV X1 case, run set, typ
   ============================================================================ */
library (olive_run_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  cell (olive_inv_x1) {
    area : 7.2576;
    leakage_power () {
      value : 37.48;
      when : "!A";
    }
    leakage_power () {
      value : 78.51;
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
    pin (A) {
      direction : input;
      capacitance : 0.004321;
      rise_capacitance_range (0.0041, 0.0045);
      fall_capacitance_range (0.0042, 0.0044);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.0648, 0.18");
          values ( \
            "0.0500, 0.0900, 0.2000", \
            "0.1000, 0.2000, 0.4000" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.0648, 0.18");
          values ( \
            "0.0400, 0.1100, 0.3000", \
            "0.0450, 0.1200, 0.3100" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.0648, 0.18");
          values ( \
            "0.0400, 0.0700, 0.1500", \
            "0.0800, 0.1600, 0.3200" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.0648, 0.18");
          values ( \
            "0.0300, 0.0900, 0.2500", \
            "0.0350, 0.0950, 0.2600" \
          );
        }
      }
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

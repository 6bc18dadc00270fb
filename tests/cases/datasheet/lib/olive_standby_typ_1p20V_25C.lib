/* ============================================================================
   tests/cases/datasheet/lib/olive_standby_typ_1p20V_25C.lib  INV X1 case, standby set, typ
   ============================================================================ */
library (olive_standby_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  cell (olive_inv_x1) {
    area : 7.2576;
    leakage_power () {
      value : 24.86;
      when : "!A";
    }
    leakage_power () {
      value : 51.54;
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
            "0.0520, 0.0950, 0.2100", \
            "0.1050, 0.2300, 0.4400" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.0648, 0.18");
          values ( \
            "0.0420, 0.1150, 0.3100", \
            "0.0470, 0.1250, 0.3200" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.0648, 0.18");
          values ( \
            "0.0420, 0.0730, 0.1600", \
            "0.0880, 0.1680, 0.3520" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.0648, 0.18");
          values ( \
            "0.0310, 0.0950, 0.2600", \
            "0.0360, 0.1000, 0.2700" \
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

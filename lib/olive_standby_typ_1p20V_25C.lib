/* ============================================================================
   lib/olive_standby_typ_1p20V_25C.lib  Standby set, typ 1.20 V 25 C, VPW -0.3 V, VNW 1.3 V
   ============================================================================
   Written by python3 -m olive characterise (make lib) from the extracted netlists; do not edit. */
library (olive_standby_typ_1p20V_25C) {
  comment : "Olive Standby set, typ 1.20 V 25 C, VPW -0.3 V, VNW 1.3 V, written by python3 -m olive characterise (make lib)";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VNW, 1.3);
  voltage_map (VPW, -0.3);
  operating_conditions (standby_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : standby_typ_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (olive_fill_x1) {
    area : 2.4192;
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
      physical_connection : device_layer;
    }
    pg_pin (VPW) {
      voltage_name : "VPW";
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
  cell (olive_inv_x1) {
    area : 7.2576;
    cell_leakage_power : 41.5685;
    leakage_power () {
      value : 24.8765;
      when : "!A";
    }
    leakage_power () {
      value : 58.2605;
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
      physical_connection : device_layer;
    }
    pg_pin (VPW) {
      voltage_name : "VPW";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VNW VPW";
      capacitance : 0.00318369;
      rise_capacitance : 0.00318732;
      rise_capacitance_range (0.00318732, 0.00318732);
      fall_capacitance : 0.00318006;
      fall_capacitance_range (0.00318006, 0.00318006);
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VNW VPW";
      function : "!A";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01972, 0.08467, 0.12915, 0.20268, 0.32574, 0.53077, 0.87248", \
            "0.04173, 0.11912, 0.16374, 0.2374, 0.36056, 0.56568, 0.90744", \
            "0.05286, 0.1533, 0.19795, 0.27163, 0.39483, 0.59998, 0.94179", \
            "0.06613, 0.21281, 0.26651, 0.34052, 0.46372, 0.66889, 1.01071", \
            "0.08007, 0.29465, 0.37502, 0.47407, 0.60206, 0.80721, 1.14898", \
            "0.09057, 0.39862, 0.51956, 0.66915, 0.85458, 1.08383, 1.42572", \
            "0.089, 0.52064, 0.69849, 0.92321, 1.2044, 1.55008, 1.97462" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01354, 0.10468, 0.16902, 0.2755, 0.45398, 0.75135, 1.24704", \
            "0.03061, 0.10535, 0.16904, 0.27551, 0.45397, 0.75135, 1.24704", \
            "0.04401, 0.11515, 0.17171, 0.27552, 0.45398, 0.75135, 1.24704", \
            "0.06497, 0.1511, 0.19589, 0.28494, 0.45414, 0.75135, 1.24704", \
            "0.09822, 0.22638, 0.27369, 0.34295, 0.48342, 0.75498, 1.24704", \
            "0.15216, 0.34449, 0.41438, 0.50119, 0.61671, 0.83508, 1.26764", \
            "0.24367, 0.52491, 0.63278, 0.76403, 0.92614, 1.13194, 1.4688" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187801, 0.0738065, 0.111439, 0.173658, 0.277773, 0.45127, 0.740421", \
            "0.0439891, 0.110966, 0.148721, 0.211031, 0.315218, 0.488783, 0.77797", \
            "0.0587024, 0.147795, 0.185528, 0.247819, 0.352034, 0.525616, 0.814822", \
            "0.0795445, 0.211679, 0.259011, 0.321948, 0.426059, 0.599589, 0.888787", \
            "0.108393, 0.305224, 0.376928, 0.464545, 0.574992, 0.748205, 1.03721", \
            "0.148661, 0.436676, 0.546249, 0.680301, 0.844901, 1.04633, 1.33464", \
            "0.206191, 0.617051, 0.78146, 0.986279, 1.23938, 1.54734, 1.92225" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0111798, 0.0827765, 0.13376, 0.217966, 0.359094, 0.594323, 0.986375", \
            "0.027007, 0.0837147, 0.133755, 0.217989, 0.359098, 0.594313, 0.986373", \
            "0.039555, 0.0934561, 0.136797, 0.217986, 0.359085, 0.594296, 0.986381", \
            "0.0599863, 0.128752, 0.160838, 0.228271, 0.359616, 0.594323, 0.986378", \
            "0.0928038, 0.198416, 0.235287, 0.285618, 0.390149, 0.599506, 0.986382", \
            "0.146415, 0.31093, 0.366883, 0.435023, 0.521937, 0.680629, 1.01088", \
            "0.237605, 0.487189, 0.576533, 0.682625, 0.810853, 0.970112, 1.2117" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0038578, 0.0042766, 0.0043084, 0.00432897, 0.00434204, 0.00435004, 0.00435494", \
            "0.00386666, 0.00407776, 0.00415218, 0.0042136, 0.00425941, 0.00429081, 0.00431111", \
            "0.00399176, 0.00403623, 0.00410358, 0.00417276, 0.004233, 0.0042787, 0.0043104", \
            "0.00431087, 0.00408368, 0.00409565, 0.00413769, 0.00419299, 0.00424639, 0.00428919", \
            "0.00510875, 0.00439864, 0.00430174, 0.0042426, 0.00422867, 0.00424667, 0.00427767", \
            "0.00692314, 0.00539281, 0.00508258, 0.00481413, 0.00460374, 0.00446764, 0.00439704", \
            "0.0108377, 0.00799841, 0.00729036, 0.00660582, 0.00597738, 0.00544948, 0.00504908" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000583691, -0.00024018, -0.000214972, -0.000198818, -0.000188632, -0.000182369, -0.000178536", \
            "-0.000744752, -0.000446255, -0.00037182, -0.00031402, -0.000272787, -0.000245383, -0.000227871", \
            "-0.000643691, -0.000520521, -0.00044445, -0.000373744, -0.000316841, -0.000275976, -0.000248573", \
            "-0.000323728, -0.000509335, -0.000475836, -0.000421738, -0.000363033, -0.000312532, -0.000274739", \
            "0.000468082, -0.000215957, -0.000298307, -0.000336662, -0.000335749, -0.000312268, -0.000283175", \
            "0.00227895, 0.000773522, 0.00046999, 0.000213005, 2.13201e-05, -9.84478e-05, -0.000161297", \
            "0.00619199, 0.00339183, 0.0026858, 0.00200469, 0.00138459, 0.000871756, 0.000488463" \
          );
        }
      }
    }
  }
  cell (olive_nand2_x1) {
    area : 9.6768;
    cell_leakage_power : 56.8069;
    leakage_power () {
      value : 38.2585;
      when : "!A&!B";
    }
    leakage_power () {
      value : 48.5089;
      when : "!A&B";
    }
    leakage_power () {
      value : 23.9394;
      when : "A&!B";
    }
    leakage_power () {
      value : 116.521;
      when : "A&B";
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
      physical_connection : device_layer;
    }
    pg_pin (VPW) {
      voltage_name : "VPW";
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VNW VPW";
      capacitance : 0.00265338;
      rise_capacitance : 0.00261487;
      rise_capacitance_range (0.00196722, 0.00326252);
      fall_capacitance : 0.00269189;
      fall_capacitance_range (0.00209325, 0.00329053);
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VNW VPW";
      capacitance : 0.00258296;
      rise_capacitance : 0.00261275;
      rise_capacitance_range (0.00229257, 0.00293293);
      fall_capacitance : 0.00255317;
      fall_capacitance_range (0.00222726, 0.00287907);
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VNW VPW";
      function : "!(A&B)";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02168, 0.08677, 0.13124, 0.20478, 0.32782, 0.53285, 0.87456", \
            "0.04562, 0.1212, 0.16583, 0.23952, 0.36267, 0.56778, 0.90954", \
            "0.05792, 0.1553, 0.19999, 0.27374, 0.39694, 0.6021, 0.94389", \
            "0.07287, 0.21527, 0.26854, 0.34256, 0.46581, 0.671, 1.01283", \
            "0.08838, 0.29782, 0.37761, 0.4762, 0.60403, 0.80926, 1.15107", \
            "0.09954, 0.40237, 0.52265, 0.67173, 0.85673, 1.08568, 1.4277", \
            "0.09528, 0.52347, 0.70108, 0.92557, 1.20655, 1.55204, 1.97637" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01442, 0.10679, 0.17113, 0.27769, 0.45611, 0.75351, 1.24919", \
            "0.03282, 0.10727, 0.17114, 0.27769, 0.45611, 0.75351, 1.24918", \
            "0.04664, 0.11652, 0.17357, 0.27769, 0.45611, 0.75351, 1.24919", \
            "0.06972, 0.15219, 0.19715, 0.28668, 0.45622, 0.75351, 1.24918", \
            "0.10591, 0.22815, 0.27483, 0.34411, 0.485, 0.75696, 1.24918", \
            "0.16427, 0.34835, 0.41698, 0.50283, 0.61792, 0.83656, 1.26951", \
            "0.26166, 0.53352, 0.63906, 0.76828, 0.92884, 1.13358, 1.47034" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0298633, 0.133393, 0.204259, 0.321297, 0.517175, 0.843563, 1.3875", \
            "0.0572151, 0.165305, 0.236449, 0.353735, 0.549794, 0.876307, 1.42033", \
            "0.0747216, 0.197404, 0.268474, 0.385797, 0.581923, 0.908507, 1.45258", \
            "0.09986, 0.262548, 0.33363, 0.450659, 0.64669, 0.973271, 1.51737", \
            "0.135251, 0.366766, 0.460162, 0.58227, 0.777506, 1.10365, 1.64754", \
            "0.186245, 0.512996, 0.648092, 0.82011, 1.04187, 1.36627, 1.90895", \
            "0.261654, 0.714606, 0.908848, 1.15875, 1.47912, 1.88659, 2.43621" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0216913, 0.156071, 0.249972, 0.405364, 0.665628, 1.09936, 1.82226", \
            "0.0355456, 0.156098, 0.250012, 0.405395, 0.665631, 1.09936, 1.82225", \
            "0.0497953, 0.158501, 0.250016, 0.405408, 0.665621, 1.09936, 1.82226", \
            "0.0723981, 0.180973, 0.259247, 0.40578, 0.665625, 1.09935, 1.82226", \
            "0.108258, 0.251289, 0.314304, 0.4353, 0.670642, 1.09935, 1.82226", \
            "0.165825, 0.372511, 0.454263, 0.562533, 0.750239, 1.12381, 1.82226", \
            "0.261923, 0.559089, 0.678801, 0.82976, 1.02676, 1.32155, 1.90925" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02379, 0.08858, 0.13313, 0.20669, 0.32976, 0.53484, 0.87657", \
            "0.05069, 0.12335, 0.16797, 0.2416, 0.36471, 0.56982, 0.91158", \
            "0.06614, 0.15765, 0.2023, 0.27594, 0.39908, 0.6042, 0.94597", \
            "0.08568, 0.21899, 0.27113, 0.34497, 0.4681, 0.67322, 1.01498", \
            "0.1077, 0.30415, 0.38214, 0.47932, 0.60655, 0.81166, 1.15336", \
            "0.12807, 0.41286, 0.53032, 0.67716, 0.86047, 1.08831, 1.43018", \
            "0.13767, 0.54058, 0.71396, 0.93489, 1.21307, 1.55649, 1.97934" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01809, 0.10969, 0.1742, 0.28085, 0.45931, 0.7568, 1.25254", \
            "0.03371, 0.11013, 0.1742, 0.28085, 0.45931, 0.7568, 1.25254", \
            "0.04835, 0.11895, 0.17649, 0.28086, 0.45931, 0.75681, 1.25254", \
            "0.07184, 0.15365, 0.19941, 0.28961, 0.4594, 0.7568, 1.25253", \
            "0.1081, 0.22956, 0.27625, 0.3463, 0.48779, 0.7602, 1.25254", \
            "0.16462, 0.34997, 0.41847, 0.50431, 0.61978, 0.83925, 1.27271", \
            "0.25487, 0.53438, 0.64032, 0.76967, 0.9303, 1.13508, 1.47286" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0336317, 0.136015, 0.206801, 0.323794, 0.519633, 0.846005, 1.38993", \
            "0.0618467, 0.167533, 0.238522, 0.355671, 0.551636, 0.878084, 1.42206", \
            "0.0811172, 0.197623, 0.268722, 0.385996, 0.582052, 0.908574, 1.4526", \
            "0.108225, 0.257343, 0.329317, 0.446797, 0.643025, 0.969678, 1.51381", \
            "0.144928, 0.356167, 0.445038, 0.568504, 0.765155, 1.09208, 1.63639", \
            "0.198576, 0.503308, 0.626467, 0.787471, 1.00782, 1.33646, 1.88126", \
            "0.281376, 0.71396, 0.892523, 1.12033, 1.41645, 1.81127, 2.37022" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0220553, 0.155982, 0.249988, 0.405397, 0.665611, 1.09935, 1.82226", \
            "0.0289827, 0.15609, 0.249987, 0.40537, 0.66563, 1.09936, 1.82226", \
            "0.0392254, 0.157711, 0.250017, 0.405409, 0.665622, 1.09936, 1.82226", \
            "0.0599826, 0.173204, 0.256734, 0.405853, 0.665628, 1.09936, 1.82225", \
            "0.0954605, 0.224882, 0.296389, 0.427427, 0.670053, 1.09936, 1.82226", \
            "0.152029, 0.323229, 0.402632, 0.521811, 0.72869, 1.11915, 1.82231", \
            "0.238754, 0.486006, 0.589333, 0.729622, 0.935413, 1.26578, 1.89013" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00449231, 0.00495475, 0.00498416, 0.0050029, 0.00501464, 0.00502184, 0.00502614", \
            "0.00445017, 0.00475005, 0.00483213, 0.00489459, 0.0049386, 0.0049677, 0.0049861", \
            "0.00450639, 0.0046806, 0.00477048, 0.00485061, 0.00491359, 0.00495819, 0.00498769", \
            "0.00479523, 0.00467451, 0.00472378, 0.00479488, 0.00486638, 0.00492548, 0.00496848", \
            "0.00551991, 0.00492064, 0.00486069, 0.00484443, 0.00486845, 0.00491035, 0.00495215", \
            "0.00720787, 0.00582059, 0.0055437, 0.00531859, 0.00516061, 0.00507481, 0.00504041", \
            "0.0108858, 0.0082641, 0.00759179, 0.00695101, 0.00637991, 0.00592161, 0.00559251" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000308489, 1.58701e-05, 4.12308e-05, 5.76862e-05, 6.81406e-05, 7.45918e-05, 7.85192e-05", \
            "-0.000499951, -0.000198429, -0.000121341, -6.12083e-05, -1.81424e-05, 1.05543e-05, 2.89026e-05", \
            "-0.000434539, -0.000282409, -0.000201295, -0.000126193, -6.5757e-05, -2.23173e-05, 6.81262e-06", \
            "-0.000168037, -0.000290122, -0.000247871, -0.00018598, -0.000120565, -6.48039e-05, -2.32375e-05", \
            "0.000537585, -3.3332e-05, -0.000101373, -0.00012653, -0.000113556, -7.96351e-05, -4.22443e-05", \
            "0.00218827, 0.000875766, 0.000600099, 0.000366863, 0.00019669, 9.66012e-05, 5.11149e-05", \
            "0.00582322, 0.00329892, 0.0026559, 0.0020267, 0.00145003, 0.000975262, 0.000626626" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00566423, 0.00589327, 0.00590539, 0.00591286, 0.00591695, 0.00591812, 0.00591645", \
            "0.0057059, 0.00578483, 0.0058217, 0.00584948, 0.00586855, 0.00587992, 0.00588485", \
            "0.00572673, 0.00577084, 0.00580893, 0.00584285, 0.00586928, 0.00588685, 0.00589648", \
            "0.00598604, 0.00582039, 0.00582423, 0.00584343, 0.00586604, 0.00588512, 0.00589754", \
            "0.00665427, 0.00610647, 0.00601835, 0.00595912, 0.00593057, 0.00592055, 0.00591768", \
            "0.0082086, 0.00703229, 0.00674338, 0.00649179, 0.00629203, 0.00615302, 0.00606275", \
            "0.0115608, 0.00950128, 0.0088389, 0.00818119, 0.0075781, 0.00707492, 0.00668935" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000225118, -5.38583e-05, -4.00888e-05, -3.10865e-05, -2.53377e-05, -2.17825e-05, -1.96114e-05", \
            "-0.000389281, -0.000187335, -0.000142285, -0.000107589, -8.28992e-05, -6.65026e-05, -5.60413e-05", \
            "-0.000432126, -0.000256805, -0.000202475, -0.000154718, -0.000117354, -9.09133e-05, -7.33426e-05", \
            "-0.000363646, -0.000300355, -0.000256148, -0.000206615, -0.000159967, -0.000122408, -9.5245e-05", \
            "3.45677e-05, -0.000199747, -0.000209299, -0.000199156, -0.00017348, -0.000141856, -0.000112805", \
            "0.00133705, 0.000376266, 0.00021818, 9.35574e-05, 7.87031e-06, -3.9226e-05, -5.81326e-05", \
            "0.00447452, 0.00225779, 0.00175344, 0.0012918, 0.000891427, 0.000573378, 0.000343249" \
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
      physical_connection : device_layer;
    }
    pg_pin (VPW) {
      voltage_name : "VPW";
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
}

/* ============================================================================
   lib/olive_standby_slow_1p08V_125C.lib  Standby set, slow 1.08 V 125 C, VPW -0.3 V, VNW 1.18 V
   ============================================================================
   Written by python3 -m olive characterise (make lib) from the extracted netlists; do not edit. */
library (olive_standby_slow_1p08V_125C) {
  comment : "Olive Standby set, slow 1.08 V 125 C, VPW -0.3 V, VNW 1.18 V, written by python3 -m olive characterise (make lib)";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VNW, 1.18);
  voltage_map (VPW, -0.3);
  operating_conditions (standby_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : standby_slow_1p08V_125C;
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
    cell_leakage_power : 216.006;
    leakage_power () {
      value : 53.5836;
      when : "!A";
    }
    leakage_power () {
      value : 378.428;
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
      capacitance : 0.00302338;
      rise_capacitance : 0.0030159;
      rise_capacitance_range (0.0030159, 0.0030159);
      fall_capacitance : 0.00303087;
      fall_capacitance_range (0.00303087, 0.00303087);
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
            "0.02752, 0.12957, 0.19977, 0.31578, 0.50994, 0.83353, 1.37279", \
            "0.05781, 0.16573, 0.23614, 0.35232, 0.5466, 0.87026, 1.40958", \
            "0.07616, 0.20158, 0.27203, 0.38827, 0.58263, 0.90634, 1.4457", \
            "0.10021, 0.27388, 0.34434, 0.46057, 0.65498, 0.97875, 1.51816", \
            "0.12795, 0.39278, 0.48622, 0.60594, 0.80028, 1.12402, 1.66344", \
            "0.15563, 0.55615, 0.70041, 0.87544, 1.0912, 1.41487, 1.9541", \
            "0.17455, 0.76504, 0.98837, 1.26012, 1.59158, 1.99368, 2.53646" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01961, 0.16301, 0.26329, 0.42916, 0.70689, 1.16984, 1.94137", \
            "0.03486, 0.16305, 0.26325, 0.42914, 0.70691, 1.16984, 1.94138", \
            "0.05125, 0.16479, 0.26328, 0.42916, 0.70691, 1.16983, 1.94138", \
            "0.0791, 0.18688, 0.27109, 0.42919, 0.70691, 1.16983, 1.94138", \
            "0.12293, 0.26362, 0.32626, 0.45596, 0.70975, 1.16983, 1.94137", \
            "0.19183, 0.40921, 0.48528, 0.58627, 0.78618, 1.18843, 1.94137", \
            "0.30375, 0.64334, 0.75928, 0.90042, 1.0806, 1.38399, 2.01566" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0266222, 0.119146, 0.182782, 0.287934, 0.463947, 0.757268, 1.24612", \
            "0.0589889, 0.15721, 0.221035, 0.326323, 0.502443, 0.795829, 1.28472", \
            "0.080709, 0.194905, 0.258728, 0.364083, 0.540247, 0.833683, 1.3226", \
            "0.111756, 0.271123, 0.334815, 0.440054, 0.616217, 0.909664, 1.39861", \
            "0.154636, 0.399059, 0.4846, 0.593163, 0.768922, 1.06219, 1.55104", \
            "0.213047, 0.585865, 0.718546, 0.879016, 1.07583, 1.36804, 1.85627", \
            "0.293436, 0.849166, 1.05595, 1.30636, 1.61066, 1.97863, 2.46919" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0172775, 0.139028, 0.224512, 0.365927, 0.602732, 0.997482, 1.65538", \
            "0.0308723, 0.139016, 0.224491, 0.365892, 0.602752, 0.997479, 1.65537", \
            "0.0465671, 0.140629, 0.224456, 0.365915, 0.602746, 0.997487, 1.65537", \
            "0.0734753, 0.161917, 0.232133, 0.365949, 0.602752, 0.997478, 1.65537", \
            "0.117266, 0.235782, 0.285269, 0.392026, 0.605833, 0.997486, 1.65536", \
            "0.186462, 0.375386, 0.438002, 0.518327, 0.679666, 1.01631, 1.65537", \
            "0.298631, 0.604097, 0.702121, 0.819231, 0.965747, 1.20514, 1.72884" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00317323, 0.00342969, 0.00344421, 0.00345338, 0.00345905, 0.00346255, 0.00346455", \
            "0.00309619, 0.00331839, 0.00336492, 0.00339905, 0.0034225, 0.0034377, 0.0034471", \
            "0.00308916, 0.00326703, 0.00332438, 0.00337222, 0.00340807, 0.00343277, 0.00344867", \
            "0.00315981, 0.00321619, 0.00326813, 0.00332284, 0.00337141, 0.00340861, 0.00343461", \
            "0.00339316, 0.00323815, 0.00325049, 0.00328392, 0.0033286, 0.0033727, 0.0034087", \
            "0.00398962, 0.00346284, 0.00339472, 0.00335464, 0.00334688, 0.00336378, 0.00339158", \
            "0.00537987, 0.00419107, 0.00396351, 0.00376834, 0.00361723, 0.00351933, 0.00347033" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000309204, -9.2378e-05, -8.0088e-05, -7.23629e-05, -6.75759e-05, -6.47006e-05, -6.30026e-05", \
            "-0.00050093, -0.000219341, -0.000173092, -0.000140186, -0.000118036, -0.00010387, -9.5053e-05", \
            "-0.000508765, -0.000286817, -0.000227033, -0.000179549, -0.000145163, -0.000122107, -0.000107296", \
            "-0.000425534, -0.000347967, -0.000289768, -0.00023265, -0.000184862, -0.000149654, -0.000125662", \
            "-0.000163931, -0.000325555, -0.00030745, -0.000269748, -0.000223991, -0.000181918, -0.000149114", \
            "0.000479445, -5.94831e-05, -0.000136405, -0.000180287, -0.000190504, -0.000177331, -0.000155178", \
            "0.00193272, 0.000788849, 0.000537942, 0.000316725, 0.0001425, 2.63507e-05, -3.83918e-05" \
          );
        }
      }
    }
  }
  cell (olive_nand2_x1) {
    area : 9.6768;
    cell_leakage_power : 223.82;
    leakage_power () {
      value : 26.137;
      when : "!A&!B";
    }
    leakage_power () {
      value : 60.1941;
      when : "!A&B";
    }
    leakage_power () {
      value : 52.1504;
      when : "A&!B";
    }
    leakage_power () {
      value : 756.799;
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
      capacitance : 0.00256822;
      rise_capacitance : 0.00253934;
      rise_capacitance_range (0.00190371, 0.00317497);
      fall_capacitance : 0.0025971;
      fall_capacitance_range (0.00203166, 0.00316254);
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VNW VPW";
      capacitance : 0.00247495;
      rise_capacitance : 0.00249912;
      rise_capacitance_range (0.00218715, 0.00281109);
      fall_capacitance : 0.00245079;
      fall_capacitance_range (0.00212877, 0.00277282);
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
            "0.03055, 0.13277, 0.20296, 0.31896, 0.51312, 0.8367, 1.37596", \
            "0.06232, 0.169, 0.23941, 0.35555, 0.54984, 0.87348, 1.41279", \
            "0.08251, 0.20479, 0.27528, 0.39152, 0.58588, 0.90958, 1.44893", \
            "0.10927, 0.27694, 0.3475, 0.46381, 0.65823, 0.982, 1.5214", \
            "0.14087, 0.397, 0.4896, 0.60904, 0.80349, 1.12726, 1.66669", \
            "0.17278, 0.56195, 0.70497, 0.87908, 1.09423, 1.41802, 1.95731", \
            "0.19496, 0.77265, 0.99436, 1.26486, 1.59538, 1.99674, 2.53951" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02313, 0.16641, 0.26666, 0.43252, 0.71026, 1.17317, 1.94472", \
            "0.03641, 0.16638, 0.26666, 0.43252, 0.71026, 1.17317, 1.94472", \
            "0.05413, 0.16774, 0.26667, 0.43251, 0.71025, 1.17318, 1.94472", \
            "0.08349, 0.18893, 0.27381, 0.43249, 0.71024, 1.17318, 1.94472", \
            "0.13082, 0.26509, 0.32811, 0.45848, 0.71289, 1.17317, 1.94472", \
            "0.20501, 0.41208, 0.48716, 0.58788, 0.78838, 1.19133, 1.94472", \
            "0.32457, 0.64934, 0.76329, 0.90303, 1.08225, 1.38603, 2.01834" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0462995, 0.219595, 0.338742, 0.535613, 0.86514, 1.41428, 2.32946", \
            "0.0776372, 0.252115, 0.371665, 0.568844, 0.898587, 1.44787, 2.36314", \
            "0.102462, 0.284632, 0.404301, 0.601635, 0.931519, 1.4809, 2.39625", \
            "0.138788, 0.351076, 0.470495, 0.667816, 0.99779, 1.54729, 2.46272", \
            "0.189538, 0.483743, 0.605247, 0.801734, 1.13132, 1.6807, 2.59613", \
            "0.259735, 0.688316, 0.857369, 1.07322, 1.40067, 1.94879, 2.86356", \
            "0.358778, 0.976101, 1.22535, 1.5396, 1.94045, 2.49019, 3.4017" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0360789, 0.260968, 0.41801, 0.677681, 1.11253, 1.83727, 3.04519", \
            "0.042971, 0.261007, 0.41799, 0.677693, 1.11253, 1.83727, 3.04519", \
            "0.0607569, 0.261018, 0.417991, 0.677698, 1.11252, 1.83728, 3.04519", \
            "0.0907425, 0.267556, 0.418017, 0.677693, 1.11254, 1.83728, 3.04519", \
            "0.138735, 0.318186, 0.442785, 0.680813, 1.11252, 1.83727, 3.04519", \
            "0.213664, 0.462791, 0.565197, 0.753732, 1.13211, 1.83727, 3.04519", \
            "0.332806, 0.706396, 0.84714, 1.0303, 1.32006, 1.91342, 3.04812" \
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
            "0.03349, 0.13554, 0.20582, 0.32191, 0.51617, 0.83981, 1.37914", \
            "0.06739, 0.17205, 0.24244, 0.3586, 0.55291, 0.87659, 1.41593", \
            "0.0911, 0.20807, 0.27849, 0.39469, 0.58902, 0.91273, 1.45209", \
            "0.1235, 0.28049, 0.35099, 0.46719, 0.66154, 0.98526, 1.52463", \
            "0.16387, 0.40334, 0.49398, 0.61274, 0.80704, 1.1307, 1.67004", \
            "0.20799, 0.57301, 0.71283, 0.88448, 1.09811, 1.42174, 1.96088", \
            "0.24655, 0.79121, 1.00786, 1.27439, 1.6019, 2.0011, 2.54338" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02699, 0.17069, 0.27109, 0.43709, 0.71495, 1.17804, 1.94972", \
            "0.03743, 0.17072, 0.27107, 0.43706, 0.71495, 1.17803, 1.94972", \
            "0.05524, 0.17203, 0.27108, 0.43706, 0.71496, 1.17803, 1.94972", \
            "0.08465, 0.19226, 0.27796, 0.43711, 0.71497, 1.17802, 1.94972", \
            "0.13249, 0.26655, 0.33093, 0.46241, 0.71749, 1.17803, 1.94972", \
            "0.20677, 0.41351, 0.48873, 0.59025, 0.79217, 1.19592, 1.94972", \
            "0.32204, 0.65089, 0.76488, 0.90475, 1.08409, 1.38955, 2.02288" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0511038, 0.223136, 0.34219, 0.539004, 0.868497, 1.41761, 2.33279", \
            "0.084905, 0.257901, 0.37719, 0.574178, 0.903792, 1.45299, 2.36821", \
            "0.112348, 0.29017, 0.409606, 0.60673, 0.936447, 1.48572, 2.40099", \
            "0.154232, 0.354849, 0.474482, 0.671801, 1.0017, 1.5511, 2.46647", \
            "0.213196, 0.481724, 0.604384, 0.802103, 1.13232, 1.68197, 2.59753", \
            "0.292527, 0.687885, 0.846745, 1.06193, 1.39308, 1.94331, 2.85925", \
            "0.407288, 0.995475, 1.22419, 1.51638, 1.90657, 2.46513, 3.38228" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035574, 0.26101, 0.418015, 0.677694, 1.11254, 1.83728, 3.04518", \
            "0.0383144, 0.261008, 0.418014, 0.677695, 1.11254, 1.83728, 3.04519", \
            "0.0492069, 0.260971, 0.418016, 0.677683, 1.11254, 1.83728, 3.04519", \
            "0.071108, 0.264881, 0.417983, 0.677697, 1.11252, 1.83727, 3.04519", \
            "0.113016, 0.299464, 0.434576, 0.679855, 1.11253, 1.83727, 3.04519", \
            "0.186307, 0.406933, 0.522477, 0.731212, 1.12661, 1.83728, 3.04519", \
            "0.300718, 0.607618, 0.740082, 0.93536, 1.26235, 1.89258, 3.04797" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00372376, 0.00395192, 0.00396517, 0.00397345, 0.0039785, 0.0039815, 0.0039831", \
            "0.00354495, 0.00384792, 0.00389462, 0.00392728, 0.00394902, 0.00396272, 0.00397092", \
            "0.0035265, 0.00378936, 0.00385312, 0.00390217, 0.00393696, 0.00395986, 0.00397416", \
            "0.00357727, 0.00371557, 0.00378549, 0.00384977, 0.00390116, 0.00393796, 0.00396226", \
            "0.00378257, 0.00369878, 0.00373714, 0.00379313, 0.00385165, 0.00390125, 0.00393775", \
            "0.0043324, 0.00388023, 0.00383477, 0.00382302, 0.00384303, 0.00387923, 0.00391633", \
            "0.00563588, 0.00455479, 0.00434639, 0.00417616, 0.0040572, 0.0039934, 0.00397139" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-6.17635e-05, 0.000123647, 0.000135896, 0.000143638, 0.000148379, 0.000151071, 0.00015235", \
            "-0.000301571, -6.18626e-06, 4.09689e-05, 7.47383e-05, 9.75107e-05, 0.000111958, 0.000120652", \
            "-0.000311548, -7.76768e-05, -1.58864e-05, 3.33562e-05, 6.90749e-05, 9.29281e-05, 0.000107946", \
            "-0.000249936, -0.000146733, -8.47224e-05, -2.42611e-05, 2.6218e-05, 6.32877e-05, 8.82492e-05", \
            "-1.93719e-05, -0.000138731, -0.000114337, -7.08905e-05, -2.00923e-05, 2.59308e-05, 6.13696e-05", \
            "0.000567014, 0.000100551, 3.36009e-05, -1.02574e-06, -2.58247e-06, 1.82344e-05, 4.64371e-05", \
            "0.00191663, 0.000892106, 0.000659637, 0.000454557, 0.000295147, 0.000192789, 0.000140416" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00464397, 0.00471571, 0.00472012, 0.00472227, 0.00472236, 0.00472009, 0.0047143", \
            "0.00451375, 0.00465373, 0.00467457, 0.00468868, 0.00469701, 0.00470004, 0.00469755", \
            "0.00451003, 0.00462989, 0.00465924, 0.00468134, 0.00469598, 0.00470352, 0.00470403", \
            "0.00455038, 0.00460118, 0.0046321, 0.00466034, 0.00468214, 0.00469567, 0.00470059", \
            "0.00473299, 0.00462575, 0.00463172, 0.00464888, 0.00466886, 0.00468499, 0.00469351", \
            "0.00522809, 0.00483189, 0.0047688, 0.0047276, 0.00470891, 0.00470384, 0.00470226", \
            "0.00639383, 0.00551489, 0.00530319, 0.00511802, 0.00497166, 0.00486927, 0.00480231" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-5.04997e-05, 4.15965e-05, 4.79423e-05, 5.19597e-05, 5.43759e-05, 5.56627e-05, 5.61138e-05", \
            "-0.000218305, -4.0179e-05, -1.42513e-05, 4.23963e-06, 1.66528e-05, 2.44362e-05, 2.8959e-05", \
            "-0.000240514, -8.20709e-05, -4.66635e-05, -1.88838e-05, 1.0713e-06, 1.426e-05, 2.23898e-05", \
            "-0.000259451, -0.000135443, -9.46138e-05, -5.7121e-05, -2.68304e-05, -5.04142e-06, 9.35417e-06", \
            "-0.000198474, -0.000163346, -0.000133625, -9.77933e-05, -6.18106e-05, -3.14971e-05, -9.09968e-06", \
            "0.000118186, -7.20773e-05, -8.57957e-05, -8.45289e-05, -6.94916e-05, -4.69535e-05, -2.43542e-05", \
            "0.00112932, 0.000404411, 0.000273596, 0.000166924, 8.96727e-05, 4.38613e-05, 2.331e-05" \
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

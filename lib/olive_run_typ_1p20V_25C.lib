/* ============================================================================
   lib/olive_run_typ_1p20V_25C.lib  Run set, typ 1.20 V 25 C, VPW 0 V, VNW 1.2 V
   ============================================================================
   Written by python3 -m olive characterise (make lib) from the extracted netlists; do not edit. */
library (olive_run_typ_1p20V_25C) {
  comment : "Olive Run set, typ 1.20 V 25 C, VPW 0 V, VNW 1.2 V, written by python3 -m olive characterise (make lib)";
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
  voltage_map (VNW, 1.2);
  voltage_map (VPW, 0);
  operating_conditions (run_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : run_typ_1p20V_25C;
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
    cell_leakage_power : 57.9978;
    leakage_power () {
      value : 37.4812;
      when : "!A";
    }
    leakage_power () {
      value : 78.5144;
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
      capacitance : 0.00319599;
      rise_capacitance : 0.0031967;
      rise_capacitance_range (0.0031967, 0.0031967);
      fall_capacitance : 0.00319529;
      fall_capacitance_range (0.00319529, 0.00319529);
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
            "0.01919, 0.08201, 0.12506, 0.19613, 0.31506, 0.51323, 0.84349", \
            "0.0402, 0.11584, 0.15903, 0.23023, 0.34927, 0.54753, 0.87785", \
            "0.05108, 0.14954, 0.1927, 0.26389, 0.38296, 0.58126, 0.91162", \
            "0.06466, 0.20652, 0.25983, 0.33174, 0.45076, 0.64904, 0.97941", \
            "0.08088, 0.28438, 0.36335, 0.46143, 0.58702, 0.78524, 1.11548", \
            "0.09782, 0.38443, 0.50097, 0.64726, 0.83039, 1.05766, 1.38801", \
            "0.11175, 0.50751, 0.67483, 0.88979, 1.16333, 1.50366, 1.92462" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01353, 0.10124, 0.1636, 0.26668, 0.4393, 0.72701, 1.20656", \
            "0.02999, 0.10241, 0.16363, 0.26669, 0.43931, 0.72702, 1.20656", \
            "0.04265, 0.11308, 0.16698, 0.2667, 0.4393, 0.72702, 1.20655", \
            "0.06229, 0.15002, 0.19274, 0.27783, 0.4398, 0.72702, 1.20655", \
            "0.09355, 0.22227, 0.27068, 0.33835, 0.47254, 0.73239, 1.20656", \
            "0.14462, 0.33339, 0.40504, 0.49407, 0.60993, 0.81882, 1.23236", \
            "0.23189, 0.50151, 0.60934, 0.74336, 0.90996, 1.11993, 1.44484" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176285, 0.0676351, 0.101854, 0.158415, 0.253075, 0.41081, 0.673699", \
            "0.0392301, 0.103342, 0.137658, 0.194293, 0.289028, 0.446813, 0.709732", \
            "0.051449, 0.13845, 0.173066, 0.229655, 0.324394, 0.482189, 0.745118", \
            "0.0678145, 0.194886, 0.241646, 0.300966, 0.395555, 0.553275, 0.816164", \
            "0.0894858, 0.275018, 0.345031, 0.431319, 0.538802, 0.696163, 0.958792", \
            "0.117258, 0.383669, 0.488573, 0.618834, 0.780432, 0.979452, 1.2448", \
            "0.152482, 0.527173, 0.680894, 0.875603, 1.12022, 1.42153, 1.7912" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0099697, 0.075325, 0.121574, 0.198123, 0.326268, 0.539977, 0.896124", \
            "0.0262774, 0.07727, 0.121561, 0.198117, 0.326282, 0.539976, 0.896127", \
            "0.037833, 0.0891389, 0.126847, 0.198353, 0.326292, 0.539972, 0.896128", \
            "0.0574295, 0.126703, 0.155293, 0.213412, 0.328685, 0.539963, 0.896129", \
            "0.0884951, 0.193457, 0.230917, 0.278989, 0.368498, 0.55125, 0.896116", \
            "0.13977, 0.29901, 0.355974, 0.425524, 0.513468, 0.650198, 0.936883", \
            "0.22756, 0.463687, 0.552089, 0.659452, 0.790486, 0.952469, 1.17159" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00384109, 0.00427287, 0.00431, 0.00433428, 0.00434979, 0.00435939, 0.00436529", \
            "0.00391259, 0.00406745, 0.00414247, 0.00420786, 0.00425845, 0.00429395, 0.00431735", \
            "0.00412883, 0.00405655, 0.00411026, 0.00417367, 0.00423374, 0.00428174, 0.00431604", \
            "0.00461617, 0.00420332, 0.0041734, 0.00418391, 0.00421933, 0.00426273, 0.00430163", \
            "0.0057805, 0.00476988, 0.00458892, 0.00444896, 0.0043663, 0.004334, 0.0043331", \
            "0.00833558, 0.00636795, 0.00590214, 0.00546815, 0.00509415, 0.00481265, 0.00462745", \
            "0.0137262, 0.0103341, 0.00936537, 0.00838056, 0.00742366, 0.00656496, 0.00586076" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000543613, -0.000206235, -0.000179801, -0.000162781, -0.000152019, -0.00014539, -0.00014135", \
            "-0.000654238, -0.000406417, -0.000334946, -0.000278166, -0.000237062, -0.000209492, -0.000191788", \
            "-0.000468792, -0.000453644, -0.00039014, -0.000327373, -0.000275024, -0.000236624, -0.000210566", \
            "2.73986e-07, -0.000359396, -0.000360271, -0.000333145, -0.000293745, -0.000255927, -0.000226121", \
            "0.00114802, 0.000153408, -3.98669e-06, -0.00011138, -0.000168559, -0.000189198, -0.000191209", \
            "0.00368888, 0.00168369, 0.00123068, 0.000823462, 0.000489385, 0.000246401, 8.57185e-05", \
            "0.00906954, 0.00557032, 0.00458479, 0.00360565, 0.00268065, 0.00187563, 0.00123245" \
          );
        }
      }
    }
  }
  cell (olive_nand2_x1) {
    area : 9.6768;
    cell_leakage_power : 73.6582;
    leakage_power () {
      value : 41.1213;
      when : "!A&!B";
    }
    leakage_power () {
      value : 61.2113;
      when : "!A&B";
    }
    leakage_power () {
      value : 35.2715;
      when : "A&!B";
    }
    leakage_power () {
      value : 157.029;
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
      capacitance : 0.00266156;
      rise_capacitance : 0.00261815;
      rise_capacitance_range (0.00196644, 0.00326986);
      fall_capacitance : 0.00270498;
      fall_capacitance_range (0.00210279, 0.00330717);
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      related_bias_pin : "VNW VPW";
      capacitance : 0.0025984;
      rise_capacitance : 0.00262074;
      rise_capacitance_range (0.00230483, 0.00293665);
      fall_capacitance : 0.00257607;
      fall_capacitance_range (0.00225198, 0.00290015);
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
            "0.02113, 0.0841, 0.12712, 0.19817, 0.3171, 0.51528, 0.84554", \
            "0.04396, 0.11789, 0.16109, 0.2323, 0.35135, 0.5496, 0.87991", \
            "0.05569, 0.15144, 0.1947, 0.26595, 0.38504, 0.58334, 0.91369", \
            "0.07069, 0.20889, 0.26179, 0.33369, 0.45279, 0.65111, 0.98148", \
            "0.08755, 0.2872, 0.36571, 0.46342, 0.58886, 0.78719, 1.1175", \
            "0.10368, 0.38709, 0.50332, 0.64935, 0.83227, 1.05931, 1.38984", \
            "0.11196, 0.50743, 0.67522, 0.89058, 1.16444, 1.50497, 1.926" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01443, 0.10344, 0.16566, 0.26874, 0.44136, 0.7291, 1.20864", \
            "0.03256, 0.10421, 0.16563, 0.26872, 0.44137, 0.72908, 1.20864", \
            "0.04572, 0.11436, 0.16867, 0.26873, 0.44137, 0.72908, 1.20864", \
            "0.06717, 0.15102, 0.19402, 0.27943, 0.44183, 0.72909, 1.20863", \
            "0.10141, 0.22447, 0.27211, 0.33967, 0.4741, 0.73428, 1.20863", \
            "0.15694, 0.33822, 0.4084, 0.49628, 0.61143, 0.82034, 1.23417", \
            "0.25009, 0.51222, 0.61767, 0.74924, 0.91382, 1.1223, 1.44663" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0274538, 0.120085, 0.183577, 0.288412, 0.463856, 0.756197, 1.24339", \
            "0.0519196, 0.150777, 0.21446, 0.319507, 0.495104, 0.787559, 1.27483", \
            "0.0666852, 0.181687, 0.245268, 0.350287, 0.525932, 0.81843, 1.30574", \
            "0.0873309, 0.242597, 0.308027, 0.412682, 0.588134, 0.880566, 1.36786", \
            "0.115852, 0.333353, 0.423314, 0.539459, 0.713987, 1.00582, 1.49278", \
            "0.155248, 0.456931, 0.585464, 0.750787, 0.964712, 1.25855, 1.74399", \
            "0.210236, 0.623363, 0.804166, 1.04038, 1.3472, 1.74002, 2.25156" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019875, 0.140407, 0.224748, 0.36428, 0.597956, 0.987454, 1.63664", \
            "0.0348307, 0.140357, 0.22469, 0.364257, 0.597961, 0.987461, 1.63665", \
            "0.0477225, 0.144909, 0.224844, 0.364262, 0.597936, 0.987463, 1.63665", \
            "0.0692302, 0.171716, 0.238918, 0.366439, 0.597958, 0.987463, 1.63665", \
            "0.102988, 0.242495, 0.301732, 0.405262, 0.609148, 0.987458, 1.63664", \
            "0.15791, 0.356117, 0.437127, 0.543348, 0.706403, 1.02846, 1.63855", \
            "0.250714, 0.529723, 0.646483, 0.795897, 0.990331, 1.25864, 1.76321" \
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
            "0.02326, 0.08597, 0.129, 0.20008, 0.31905, 0.51725, 0.84753", \
            "0.04924, 0.12015, 0.16325, 0.2344, 0.35341, 0.55164, 0.88195", \
            "0.06406, 0.1539, 0.19705, 0.2682, 0.38721, 0.58545, 0.91576", \
            "0.08332, 0.2128, 0.26453, 0.33616, 0.45514, 0.65335, 0.98364", \
            "0.10649, 0.29379, 0.37047, 0.46673, 0.59145, 0.78963, 1.11981", \
            "0.13206, 0.39791, 0.51134, 0.65508, 0.83621, 1.06201, 1.39237", \
            "0.15541, 0.52548, 0.68885, 0.90051, 1.17138, 1.50971, 1.92917" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01771, 0.10659, 0.1689, 0.27202, 0.44469, 0.73249, 1.2121", \
            "0.03366, 0.10733, 0.1689, 0.27202, 0.44468, 0.73249, 1.2121", \
            "0.04793, 0.11701, 0.17177, 0.27202, 0.44467, 0.73249, 1.2121", \
            "0.06967, 0.15244, 0.19638, 0.28237, 0.4451, 0.73248, 1.2121", \
            "0.10402, 0.22608, 0.27357, 0.34179, 0.47695, 0.73756, 1.2121", \
            "0.15719, 0.33992, 0.41009, 0.49785, 0.61322, 0.82306, 1.23743", \
            "0.24326, 0.51224, 0.6185, 0.75051, 0.91526, 1.12384, 1.44915" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0307604, 0.122646, 0.186056, 0.290839, 0.466259, 0.75858, 1.24577", \
            "0.0558408, 0.151963, 0.215544, 0.320501, 0.496022, 0.788425, 1.27566", \
            "0.0714636, 0.180146, 0.243871, 0.348917, 0.52454, 0.817007, 1.30429", \
            "0.0925263, 0.234482, 0.300691, 0.405953, 0.581723, 0.874311, 1.36168", \
            "0.120536, 0.319492, 0.403856, 0.519917, 0.696332, 0.989152, 1.47667", \
            "0.160954, 0.441675, 0.558466, 0.711415, 0.91963, 1.21854, 1.7065", \
            "0.218594, 0.611312, 0.777526, 0.992399, 1.2735, 1.64734, 2.16547" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198092, 0.140354, 0.224722, 0.364261, 0.597934, 0.987462, 1.63665", \
            "0.0287931, 0.140393, 0.224716, 0.364269, 0.597963, 0.987456, 1.63665", \
            "0.0387063, 0.14358, 0.224902, 0.364275, 0.597947, 0.987459, 1.63664", \
            "0.0588047, 0.16249, 0.235184, 0.366304, 0.597962, 0.987448, 1.63664", \
            "0.0934196, 0.21571, 0.281304, 0.394791, 0.607305, 0.987465, 1.63665", \
            "0.146597, 0.310373, 0.386149, 0.497721, 0.679356, 1.02009, 1.6396", \
            "0.230327, 0.463547, 0.563567, 0.698892, 0.8937, 1.19216, 1.73491" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00446893, 0.00495711, 0.00499154, 0.00501369, 0.00502769, 0.00503629, 0.00504149", \
            "0.00447558, 0.00473882, 0.00482533, 0.00489366, 0.00494305, 0.00497615, 0.00499735", \
            "0.00461875, 0.00469107, 0.00477344, 0.00485275, 0.00491833, 0.00496613, 0.00499853", \
            "0.00506466, 0.00477118, 0.00478415, 0.00483142, 0.00489001, 0.00494341, 0.00498461", \
            "0.00613297, 0.00524772, 0.00510829, 0.00501872, 0.00498447, 0.00498667, 0.00500387", \
            "0.00851538, 0.00670817, 0.00628097, 0.00589839, 0.005589, 0.0053742, 0.0052422", \
            "0.013575, 0.0104252, 0.0094983, 0.00856535, 0.00767975, 0.00691215, 0.00630735" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00027906, 5.50359e-05, 8.17431e-05, 9.91483e-05, 0.000110235, 0.000117085, 0.000121245", \
            "-0.000408973, -0.000156679, -8.14872e-05, -2.15736e-05, 2.19357e-05, 5.11822e-05, 6.99733e-05", \
            "-0.000288796, -0.000217345, -0.000147069, -7.83759e-05, -2.12635e-05, 2.06145e-05, 4.90301e-05", \
            "0.000126182, -0.000150552, -0.000139299, -0.000101593, -5.29629e-05, -7.77836e-06, 2.74258e-05", \
            "0.00115016, 0.000306593, 0.000169705, 8.08693e-05, 4.06689e-05, 3.49746e-05, 4.51907e-05", \
            "0.00347679, 0.00170801, 0.00129764, 0.000926202, 0.000623845, 0.000409745, 0.000274966", \
            "0.00848057, 0.00528176, 0.00438983, 0.0034925, 0.00263572, 0.0018892, 0.00129872" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00562782, 0.00587355, 0.00588776, 0.00589669, 0.00590172, 0.00590366, 0.00590261", \
            "0.00571377, 0.00576543, 0.00580254, 0.00583167, 0.00585232, 0.00586506, 0.00587121", \
            "0.00580658, 0.0057754, 0.00580433, 0.00583343, 0.00585785, 0.00587489, 0.00588454", \
            "0.00622899, 0.00590946, 0.00587922, 0.00587353, 0.00587942, 0.00588836, 0.00589481", \
            "0.00723213, 0.00642559, 0.00626056, 0.00612962, 0.00604205, 0.0059886, 0.00595645", \
            "0.00946994, 0.00792414, 0.00748434, 0.00707366, 0.00672121, 0.00645108, 0.00625913", \
            "0.0141919, 0.0116903, 0.0107847, 0.00982925, 0.00890058, 0.00807888, 0.00741044" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00010558, 7.7193e-05, 9.18622e-05, 0.000101482, 0.000107635, 0.000111441, 0.00011375", \
            "-0.000269284, -6.69085e-05, -1.99002e-05, 1.66771e-05, 4.28929e-05, 6.03825e-05, 7.15645e-05", \
            "-0.000271485, -0.000126121, -7.37833e-05, -2.64979e-05, 1.11781e-05, 3.81524e-05, 5.62006e-05", \
            "-9.75334e-05, -0.000128296, -9.8287e-05, -5.91888e-05, -1.94046e-05, 1.40277e-05, 3.87961e-05", \
            "0.000633611, 0.000128346, 6.91487e-05, 3.66378e-05, 2.82082e-05, 3.49065e-05, 4.69145e-05", \
            "0.0026564, 0.00116983, 0.000879394, 0.000631585, 0.000436633, 0.000299706, 0.000212113", \
            "0.00717317, 0.00421186, 0.00343289, 0.0026901, 0.00201573, 0.00144827, 0.0010062" \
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

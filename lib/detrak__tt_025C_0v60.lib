/* written by python -m detrak.characterise from build/extracted */
library ("detrak__tt_025C_0v60") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.6;
  operating_conditions ("tt_025C_0v60") {
    process : 1;
    temperature : 25;
    voltage : 0.6;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_0v60";
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 0.6);
  voltage_map ("VPWR", 0.6);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 180;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_fanout_load : 1;
  lu_table_template ("delay_7x7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2.5, 6, 15, 35, 80, 180");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }
  power_lut_template ("energy_7x7") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2.5, 6, 15, 35, 80, 180");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }

  cell ("detrak__inv_1") {
    area : 5.6304;
    cell_leakage_power : 3.54791;
    leakage_power () {
      when : "!A";
      value : 0.153559;
    }
    leakage_power () {
      when : "A";
      value : 6.94226;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.0021958;
      rise_capacitance : 0.00219625;
      fall_capacitance : 0.00219535;
      max_transition : 180;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      max_capacitance : 0.064;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("5.0489, 6.46806, 9.26973, 14.8676, 26.0311, 48.3394, 92.9459", \
                  "5.99549, 7.41754, 10.2337, 15.8263, 26.9933, 49.303, 93.9086", \
                  "8.23305, 9.65172, 12.4702, 18.0669, 29.2379, 51.5504, 96.1583", \
                  "14.0281, 15.4295, 18.2387, 23.8342, 35.0102, 57.3278, 101.939", \
                  "26.2365, 28.1853, 31.0847, 36.6695, 47.839, 70.1582, 114.769", \
                  "46.6627, 51.2355, 57.625, 65.5144, 76.7436, 99.0686, 143.696", \
                  "76.0116, 86.3086, 100.75, 118.811, 139.381, 163.331, 207.992");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("6.00004, 8.25962, 12.8069, 21.8886, 40.0403, 76.3371, 148.935", \
                  "5.98969, 8.26018, 12.8059, 21.8861, 40.0335, 76.3385, 148.935", \
                  "5.98811, 8.26107, 12.8062, 21.8843, 40.0358, 76.3362, 148.934", \
                  "6.30044, 8.34257, 12.8085, 21.8848, 40.0337, 76.3382, 148.929", \
                  "10.4584, 11.4084, 14.3732, 22.1481, 40.0425, 76.3236, 148.92", \
                  "24.5066, 25.0435, 25.5662, 28.9577, 42.0993, 76.3377, 148.935", \
                  "55.1927, 56.6432, 58.1823, 59.4452, 62.3473, 84.2976, 149.115");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("3.20162, 3.95015, 5.43503, 8.40201, 14.324, 26.1603, 49.8277", \
                  "4.23498, 4.98927, 6.47906, 9.45068, 15.376, 27.2139, 50.8836", \
                  "6.66372, 7.42428, 8.924, 11.9037, 17.8352, 29.6779, 53.3491", \
                  "12.9658, 13.7302, 15.2291, 18.2172, 24.1588, 36.0094, 59.6844", \
                  "26.286, 27.5375, 29.3111, 32.2905, 38.2349, 50.0934, 73.7762", \
                  "51.717, 54.5739, 58.5917, 63.6612, 69.9969, 81.8502, 105.538", \
                  "98.5736, 104.921, 113.79, 125.016, 138.06, 152.499, 176.156");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("2.82187, 3.87894, 5.99689, 10.2306, 18.6992, 35.6308, 69.4944", \
                  "2.82107, 3.87969, 5.99654, 10.2297, 18.6984, 35.6317, 69.4952", \
                  "2.82328, 3.88009, 5.9975, 10.232, 18.6991, 35.6304, 69.4961", \
                  "3.09602, 3.98622, 5.99892, 10.23, 18.699, 35.6303, 69.496", \
                  "5.90118, 6.15735, 7.25508, 10.5381, 18.699, 35.6311, 69.494", \
                  "13.6969, 14.1193, 14.625, 15.5406, 20.5792, 35.6573, 69.4934", \
                  "30.9937, 31.8326, 32.8291, 33.8775, 34.7881, 42.2512, 70.067");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.000964321, 0.0011453, 0.00150633, 0.00222666, 0.00366534, 0.00654193, 0.0122913", \
                  "0.000960428, 0.00114229, 0.00150437, 0.00222536, 0.00366546, 0.00654129, 0.0122915", \
                  "0.000953599, 0.00113648, 0.00149993, 0.0022228, 0.00366336, 0.00654057, 0.012291", \
                  "0.000945449, 0.00112831, 0.00149242, 0.00221638, 0.00365924, 0.00653915, 0.0122891", \
                  "0.000939519, 0.00112167, 0.00148464, 0.00220798, 0.00364998, 0.00653016, 0.0122842", \
                  "0.000937014, 0.00111814, 0.00147934, 0.0022011, 0.00364262, 0.00652334, 0.0122763", \
                  "0.000942893, 0.00112208, 0.00148145, 0.00219955, 0.0036394, 0.00651743, 0.0122708");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("-0.000215587, -0.000393922, -0.000752277, -0.00147108, -0.00291039, -0.00579008, -0.0115501", \
                  "-0.000223675, -0.000400247, -0.000756745, -0.00147401, -0.00291229, -0.00579139, -0.0115511", \
                  "-0.000236294, -0.000410703, -0.0007644, -0.00147896, -0.0029152, -0.00579302, -0.011552", \
                  "-0.000253666, -0.000427034, -0.000778173, -0.00148897, -0.0029215, -0.00579659, -0.0115539", \
                  "-0.000268323, -0.000442922, -0.000794506, -0.00150366, -0.00293255, -0.00580372, -0.011558", \
                  "-0.000278899, -0.000454966, -0.000808532, -0.0015193, -0.00294765, -0.00581561, -0.0115659", \
                  "-0.000281811, -0.000460273, -0.000816728, -0.00153076, -0.00296221, -0.00583094, -0.0115788");
        }
      }
    }
  }

  cell ("detrak__ha_1") {
    area : 24.3984;
    cell_leakage_power : 30.0879;
    leakage_power () {
      when : "!A&!B";
      value : 28.2804;
    }
    leakage_power () {
      when : "!A&B";
      value : 21.5931;
    }
    leakage_power () {
      when : "A&!B";
      value : 28.3654;
    }
    leakage_power () {
      when : "A&B";
      value : 42.1127;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.00746162;
      rise_capacitance : 0.00745606;
      fall_capacitance : 0.00746718;
      max_transition : 180;
    }
    pin ("B") {
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.0025267;
      rise_capacitance : 0.00252848;
      fall_capacitance : 0.00252492;
      max_transition : 180;
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      max_capacitance : 0.064;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("37.1773, 38.9041, 41.9709, 47.7049, 58.9403, 81.2426, 125.826", \
                  "39.9388, 41.651, 44.7133, 50.442, 61.6776, 83.9881, 128.58", \
                  "43.3814, 45.0885, 48.1462, 53.8718, 65.1059, 87.4246, 132.023", \
                  "48.2819, 49.9994, 53.0607, 58.7914, 70.0262, 92.3429, 136.942", \
                  "57.1481, 58.9004, 61.9877, 67.718, 78.9571, 101.269, 145.861", \
                  "79.0441, 80.8515, 84.0063, 89.7648, 100.995, 123.337, 167.916", \
                  "135.613, 137.554, 140.866, 146.742, 157.984, 180.308, 224.861");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("9.14602, 10.9303, 14.8307, 23.2879, 41.0385, 77.1767, 149.694", \
                  "9.08832, 10.8766, 14.7915, 23.257, 41.021, 77.1652, 149.691", \
                  "9.06657, 10.8576, 14.7716, 23.2422, 41.0124, 77.1591, 149.692", \
                  "9.1252, 10.9121, 14.8171, 23.2724, 41.0284, 77.1695, 149.693", \
                  "9.37555, 11.1228, 14.9799, 23.3868, 41.083, 77.2075, 149.699", \
                  "9.70937, 11.4659, 15.2689, 23.582, 41.2, 77.2652, 149.732", \
                  "10.8509, 12.4793, 16.0857, 24.1163, 41.4641, 77.3365, 149.762");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("20.1447, 21.0979, 22.796, 25.9159, 31.9237, 43.7964, 67.4796", \
                  "21.0953, 22.0493, 23.7493, 26.872, 32.8805, 44.7522, 68.4348", \
                  "23.3199, 24.2727, 25.9733, 29.0993, 35.1126, 46.9869, 70.6686", \
                  "29.0544, 30.0045, 31.7048, 34.8345, 40.8561, 52.7395, 76.4281", \
                  "41.8525, 42.8055, 44.5083, 47.642, 53.6712, 65.5669, 89.2665", \
                  "70.5867, 71.5536, 73.2665, 76.406, 82.4401, 94.3443, 118.056", \
                  "124.976, 126.465, 128.773, 132.388, 138.641, 150.57, 174.14");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("4.69791, 5.63252, 7.55955, 11.5712, 19.8601, 36.7142, 70.5579", \
                  "4.69752, 5.63253, 7.56022, 11.5698, 19.8602, 36.7152, 70.5578", \
                  "4.70343, 5.63652, 7.5617, 11.5716, 19.8599, 36.7143, 70.5551", \
                  "4.71006, 5.64394, 7.57098, 11.5742, 19.8611, 36.7152, 70.5578", \
                  "4.74338, 5.67365, 7.58608, 11.5816, 19.8625, 36.7148, 70.5545", \
                  "4.87167, 5.76662, 7.63979, 11.6024, 19.8675, 36.7157, 70.5568", \
                  "8.73138, 9.3123, 10.626, 13.7498, 21.0889, 37.178, 70.6763");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("75.9146, 77.5264, 80.4717, 86.1233, 97.3142, 119.647, 164.278", \
                  "76.9649, 78.577, 81.5221, 87.1735, 98.3647, 120.699, 165.328", \
                  "79.3974, 81.008, 83.9534, 89.6053, 100.796, 123.131, 167.76", \
                  "85.6527, 87.2645, 90.2095, 95.861, 107.052, 129.386, 174.015", \
                  "99.6346, 101.246, 104.191, 109.843, 121.034, 143.368, 187.997", \
                  "131.164, 132.775, 135.72, 141.372, 152.563, 174.897, 219.526", \
                  "196.254, 197.867, 200.812, 206.465, 217.655, 239.989, 284.617");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("8.43608, 10.293, 14.3202, 22.9486, 40.8743, 77.1078, 149.689", \
                  "8.43924, 10.2919, 14.321, 22.9483, 40.8753, 77.1099, 149.687", \
                  "8.44044, 10.2975, 14.3208, 22.9469, 40.8757, 77.1086, 149.688", \
                  "8.4396, 10.2923, 14.3211, 22.9483, 40.8751, 77.1101, 149.687", \
                  "8.43942, 10.2921, 14.3211, 22.9484, 40.8753, 77.1098, 149.687", \
                  "8.43954, 10.2922, 14.3212, 22.9484, 40.8753, 77.1099, 149.687", \
                  "8.43906, 10.2924, 14.3216, 22.9491, 40.8759, 77.1089, 149.688");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("67.575, 68.5423, 70.2566, 73.3939, 79.4197, 91.3273, 115.057", \
                  "68.5322, 69.4995, 71.2134, 74.3506, 80.3764, 92.284, 116.014", \
                  "70.7573, 71.7246, 73.4385, 76.5757, 82.6013, 94.5086, 118.24", \
                  "76.4778, 77.4452, 79.1595, 82.2967, 88.3225, 100.23, 123.96", \
                  "89.2321, 90.1995, 91.9137, 95.0509, 101.077, 112.984, 136.714", \
                  "118.022, 118.99, 120.704, 123.841, 129.867, 141.774, 165.504", \
                  "179.338, 180.304, 182.017, 185.153, 191.178, 203.085, 226.816");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("5.05071, 5.92777, 7.77477, 11.7128, 19.9719, 36.8432, 70.7198", \
                  "5.05045, 5.92727, 7.7758, 11.7121, 19.9717, 36.8434, 70.7199", \
                  "5.0503, 5.92721, 7.77503, 11.712, 19.9719, 36.8438, 70.7195", \
                  "5.05075, 5.92783, 7.77476, 11.7129, 19.972, 36.8418, 70.7166", \
                  "5.05089, 5.92784, 7.77491, 11.7129, 19.9719, 36.843, 70.7197", \
                  "5.05091, 5.92781, 7.77483, 11.7129, 19.9719, 36.843, 70.7197", \
                  "5.04571, 5.92422, 7.77613, 11.7124, 19.9714, 36.8434, 70.7198");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.001289, 0.00129455, 0.0013026, 0.0013121, 0.00132094, 0.00132828, 0.00132118", \
                  "0.00130877, 0.00131411, 0.00132164, 0.00133088, 0.00134039, 0.00134855, 0.00134196", \
                  "0.00132287, 0.00132806, 0.00133533, 0.0013443, 0.00135379, 0.00136271, 0.00135672", \
                  "0.00132517, 0.00133049, 0.00133807, 0.00134692, 0.00135572, 0.00136419, 0.00135834", \
                  "0.00132882, 0.00133387, 0.00134146, 0.00134931, 0.00135695, 0.0013645, 0.00135822", \
                  "0.00133434, 0.00133874, 0.00134494, 0.00135228, 0.00135938, 0.00136581, 0.00136011", \
                  "0.00134505, 0.00134894, 0.00135399, 0.00136088, 0.00136734, 0.00137307, 0.00136745");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00268035, 0.00268556, 0.00269129, 0.00269744, 0.00270028, 0.00270482, 0.00270164", \
                  "0.00268899, 0.00269426, 0.00270022, 0.00270679, 0.00270944, 0.00271372, 0.00271137", \
                  "0.00269955, 0.00270461, 0.00271056, 0.00271734, 0.0027206, 0.00272495, 0.00272101", \
                  "0.00271263, 0.00271711, 0.00272258, 0.00272975, 0.00273387, 0.00273932, 0.00273777", \
                  "0.00273061, 0.00273466, 0.00273985, 0.00274696, 0.00275211, 0.00275912, 0.00275748", \
                  "0.00275743, 0.00276129, 0.00276613, 0.002773, 0.00277844, 0.00278652, 0.002787", \
                  "0.00279959, 0.00280299, 0.00280733, 0.00281412, 0.00281902, 0.00282741, 0.0028297");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00245701, 0.00246162, 0.00246834, 0.00247755, 0.00248824, 0.00249695, 0.00249022", \
                  "0.00245543, 0.00246003, 0.00246678, 0.00247594, 0.00248669, 0.00249571, 0.00248897", \
                  "0.00245047, 0.00245509, 0.00246183, 0.00247098, 0.0024817, 0.00249045, 0.00248384", \
                  "0.0024385, 0.00244308, 0.0024498, 0.00245899, 0.00246968, 0.00247823, 0.00247164", \
                  "0.00242082, 0.00242539, 0.00243208, 0.0024412, 0.00245183, 0.00246076, 0.00245404", \
                  "0.00240252, 0.00240705, 0.00241371, 0.00242272, 0.00243329, 0.00244257, 0.00243632", \
                  "0.00238482, 0.00238932, 0.00239581, 0.00240439, 0.00241443, 0.00242383, 0.00241891");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00302488, 0.0030301, 0.00303751, 0.00304657, 0.00305531, 0.00306138, 0.00305467", \
                  "0.00302453, 0.00302972, 0.00303708, 0.00304612, 0.00305486, 0.00306096, 0.00305419", \
                  "0.00302196, 0.00302715, 0.00303452, 0.00304353, 0.00305233, 0.0030584, 0.00305161", \
                  "0.00301386, 0.00301908, 0.00302649, 0.00303554, 0.00304423, 0.00305036, 0.00304327", \
                  "0.00299883, 0.00300405, 0.00301145, 0.00302049, 0.00302917, 0.00303512, 0.00302813", \
                  "0.00298006, 0.00298528, 0.00299267, 0.00300168, 0.00301029, 0.0030161, 0.00300904", \
                  "0.00295925, 0.00296424, 0.00297136, 0.00297989, 0.00298805, 0.00299367, 0.00298694");
        }
      }
    }
    pin ("SUM") {
      direction : "output";
      function : "(A^B)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      max_capacitance : 0.064;
      timing () {
        related_pin : "A";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("39.9176, 41.4946, 44.4444, 50.1152, 61.3217, 83.6667, 128.308", \
                  "40.8663, 42.4434, 45.3919, 51.063, 62.2678, 84.6107, 129.252", \
                  "43.0908, 44.6671, 47.6188, 53.2867, 64.49, 86.831, 131.469", \
                  "48.8488, 50.4262, 53.375, 59.0469, 70.249, 92.5866, 137.225", \
                  "61.7095, 63.286, 66.2372, 71.9045, 83.1064, 105.444, 150.077", \
                  "90.5766, 92.1521, 95.1006, 100.764, 111.962, 134.297, 178.932", \
                  "148.552, 150.124, 153.068, 158.726, 169.917, 192.248, 236.887");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("8.33967, 10.2966, 14.4352, 23.1609, 41.105, 77.3514, 149.939", \
                  "8.34422, 10.2949, 14.4367, 23.1585, 41.1053, 77.3475, 149.947", \
                  "8.34512, 10.2947, 14.4362, 23.1604, 41.1032, 77.3583, 149.943", \
                  "8.35598, 10.3082, 14.4447, 23.1581, 41.1052, 77.3484, 149.946", \
                  "8.39091, 10.34, 14.4651, 23.1604, 41.1032, 77.3577, 149.942", \
                  "8.43162, 10.3715, 14.4868, 23.1616, 41.1042, 77.351, 149.933", \
                  "10.39, 11.9737, 15.6035, 23.7291, 41.2534, 77.3583, 149.934");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("49.1285, 50.6496, 53.1551, 57.2086, 64.0007, 76.2927, 100.135", \
                  "50.5646, 52.0875, 54.5964, 58.6505, 65.4425, 77.7345, 101.576", \
                  "53.3172, 54.8429, 57.352, 61.4068, 68.1982, 80.4895, 104.332", \
                  "59.4612, 60.9847, 63.4921, 67.5459, 74.3359, 86.6263, 110.468", \
                  "72.6545, 74.1656, 76.6659, 80.7172, 87.5076, 99.7999, 123.643", \
                  "102.494, 103.998, 106.481, 110.521, 117.314, 129.611, 153.46", \
                  "163.617, 165.106, 167.573, 171.594, 178.381, 190.677, 214.529");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("7.98, 8.97375, 10.8719, 14.5973, 22.2351, 38.3933, 71.81", \
                  "7.99433, 8.98459, 10.8831, 14.6063, 22.2311, 38.3927, 71.8115", \
                  "8.00924, 8.99237, 10.89, 14.6109, 22.2277, 38.3914, 71.8116", \
                  "7.98942, 8.97819, 10.8772, 14.5997, 22.2276, 38.3897, 71.8112", \
                  "7.97004, 8.9655, 10.8614, 14.5842, 22.226, 38.3891, 71.8101", \
                  "7.96748, 8.97845, 10.8826, 14.5892, 22.2031, 38.3783, 71.8078", \
                  "9.90112, 10.7246, 12.3931, 15.9233, 23.2841, 38.9675, 71.945");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("61.7022, 63.3426, 66.3817, 72.1359, 83.362, 105.712, 150.347", \
                  "62.6558, 64.297, 67.3371, 73.0909, 84.3175, 106.668, 151.303", \
                  "64.8812, 66.5222, 69.5623, 75.3162, 86.5422, 108.893, 153.529", \
                  "70.6064, 72.2469, 75.2859, 81.04, 92.266, 114.616, 159.251", \
                  "83.3595, 84.9998, 88.0388, 93.7929, 105.018, 127.367, 172", \
                  "112.148, 113.788, 116.827, 122.581, 133.806, 156.153, 200.785", \
                  "173.411, 175.05, 178.088, 183.84, 195.061, 217.406, 262.041");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("8.55729, 10.6108, 14.8609, 23.5423, 41.3464, 77.3843, 149.943", \
                  "8.55972, 10.6156, 14.8639, 23.5411, 41.3454, 77.3862, 149.941", \
                  "8.5582, 10.6118, 14.8618, 23.5414, 41.3454, 77.386, 149.941", \
                  "8.55927, 10.6157, 14.8638, 23.5425, 41.3472, 77.3849, 149.943", \
                  "8.55987, 10.6146, 14.8674, 23.5506, 41.3526, 77.3863, 149.943", \
                  "8.57218, 10.631, 14.888, 23.5698, 41.3671, 77.3925, 149.943", \
                  "8.65287, 10.6864, 14.9097, 23.5672, 41.3573, 77.3865, 149.943");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("73.8728, 75.4699, 78.0808, 82.2399, 89.0987, 101.402, 125.22", \
                  "74.9264, 76.5232, 79.133, 83.2918, 90.1505, 102.454, 126.272", \
                  "77.3598, 78.9547, 81.5645, 85.7234, 92.5819, 104.885, 128.703", \
                  "83.614, 85.2107, 87.8202, 91.9789, 98.837, 111.14, 134.957", \
                  "97.5978, 99.1944, 101.804, 105.962, 112.82, 125.122, 148.94", \
                  "129.129, 130.726, 133.335, 137.492, 144.35, 156.655, 180.477", \
                  "194.25, 195.846, 198.453, 202.607, 209.462, 221.771, 245.602");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("8.47913, 9.48608, 11.3632, 14.9735, 22.4095, 38.4107, 71.8132", \
                  "8.47806, 9.48279, 11.356, 14.9709, 22.4082, 38.4106, 71.8133", \
                  "8.47814, 9.48275, 11.3609, 14.9699, 22.4091, 38.4102, 71.8139", \
                  "8.47831, 9.48269, 11.3555, 14.9708, 22.4084, 38.4096, 71.8115", \
                  "8.478, 9.48272, 11.3559, 14.9711, 22.4087, 38.412, 71.8135", \
                  "8.47782, 9.48267, 11.356, 14.9715, 22.409, 38.4173, 71.8144", \
                  "8.47553, 9.48311, 11.3599, 14.9755, 22.412, 38.4276, 71.8159");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00196858, 0.00206376, 0.00225006, 0.0026165, 0.00333942, 0.00478027, 0.0076538", \
                  "0.00196518, 0.00206031, 0.00224663, 0.00261363, 0.00333687, 0.00477812, 0.00765241", \
                  "0.001958, 0.00205292, 0.00223903, 0.00260587, 0.00332969, 0.00477187, 0.00764685", \
                  "0.00194328, 0.00203759, 0.00222288, 0.00258931, 0.00331323, 0.00475642, 0.00763319", \
                  "0.00192522, 0.00201893, 0.00220369, 0.00256954, 0.00329406, 0.0047383, 0.00761518", \
                  "0.00191517, 0.00200863, 0.00219305, 0.00255887, 0.00328339, 0.00472834, 0.00760779", \
                  "0.00192061, 0.00201375, 0.00219753, 0.00256283, 0.00328676, 0.00473132, 0.00761106");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.0023071, 0.00222366, 0.0020531, 0.00170365, 0.000992037, -0.000442858, -0.00332644", \
                  "0.00231421, 0.00223071, 0.0020599, 0.00171033, 0.000999097, -0.000435402, -0.00331884", \
                  "0.00231337, 0.00222976, 0.00205866, 0.0017088, 0.0009977, -0.000436179, -0.00331928", \
                  "0.00230073, 0.00221673, 0.00204507, 0.00169453, 0.000983248, -0.000449992, -0.00333231", \
                  "0.00228726, 0.00220247, 0.00202999, 0.00167838, 0.000966724, -0.000465819, -0.00334682", \
                  "0.00227507, 0.00218962, 0.00201617, 0.00166419, 0.00095258, -0.00047953, -0.00335864", \
                  "0.00227363, 0.00218765, 0.00201333, 0.00166092, 0.000949028, -0.000482945, -0.00336096");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00329891, 0.00339397, 0.00358133, 0.00395068, 0.00467958, 0.00612511, 0.00900129", \
                  "0.00329629, 0.00339132, 0.0035787, 0.003948, 0.00467707, 0.00612269, 0.00899813", \
                  "0.00329082, 0.00338586, 0.00357328, 0.00394256, 0.00467172, 0.00611749, 0.00899337", \
                  "0.00327909, 0.00337424, 0.00356161, 0.00393089, 0.00465978, 0.00610563, 0.00898211", \
                  "0.00325992, 0.00335507, 0.00354241, 0.00391114, 0.00463949, 0.00608499, 0.00896151", \
                  "0.00323617, 0.00333097, 0.00351773, 0.00388578, 0.00461355, 0.00605877, 0.00893577", \
                  "0.00321248, 0.00330678, 0.00349295, 0.0038603, 0.00458753, 0.00603265, 0.00890991");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.0031128, 0.00302831, 0.00285711, 0.00250958, 0.00180369, 0.000375276, -0.00250338", \
                  "0.00311183, 0.00302738, 0.00285616, 0.00250865, 0.00180285, 0.000374616, -0.00250408", \
                  "0.00310707, 0.0030226, 0.00285137, 0.00250383, 0.00179807, 0.000369774, -0.00250886", \
                  "0.00309623, 0.0030117, 0.00284037, 0.00249262, 0.0017867, 0.000358439, -0.00251999", \
                  "0.00307834, 0.00299373, 0.00282211, 0.0024737, 0.00176711, 0.000338987, -0.00253898", \
                  "0.00305546, 0.00297052, 0.00279818, 0.00244859, 0.00174089, 0.000312668, -0.00256437", \
                  "0.0030297, 0.00294413, 0.00277075, 0.0024198, 0.00171092, 0.000282534, -0.00259312");
        }
      }
    }
  }

  cell ("detrak__tap_1") {
    area : 1.8768;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
  }

  cell ("detrak__fill_1") {
    area : 1.8768;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
  }
}

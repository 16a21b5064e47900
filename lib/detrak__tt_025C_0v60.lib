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
      capacitance : 0.00746812;
      rise_capacitance : 0.0074625;
      fall_capacitance : 0.00747373;
      max_transition : 180;
    }
    pin ("B") {
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.00252642;
      rise_capacitance : 0.00252819;
      fall_capacitance : 0.00252465;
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
          values ("37.1493, 38.8759, 41.9445, 47.6776, 58.9123, 81.2145, 125.797", \
                  "39.9129, 41.6244, 44.6868, 50.4157, 61.6513, 83.9618, 128.553", \
                  "43.3561, 45.0626, 48.1195, 53.847, 65.0811, 87.4003, 131.999", \
                  "48.2575, 49.9759, 53.0403, 58.7681, 70.0033, 92.3199, 136.919", \
                  "57.1283, 58.8801, 61.9674, 67.698, 78.9369, 101.249, 145.841", \
                  "79.0349, 80.8418, 83.9966, 89.7545, 100.986, 123.327, 167.906", \
                  "135.615, 137.555, 140.866, 146.742, 157.984, 180.307, 224.86");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("9.14891, 10.9296, 14.8304, 23.2881, 41.0383, 77.1769, 149.694", \
                  "9.09029, 10.8732, 14.7935, 23.2565, 41.0209, 77.1651, 149.692", \
                  "9.05064, 10.852, 14.7697, 23.2426, 41.011, 77.1598, 149.69", \
                  "9.12446, 10.9129, 14.8123, 23.274, 41.0273, 77.1703, 149.692", \
                  "9.37432, 11.1255, 14.9793, 23.3866, 41.0826, 77.207, 149.699", \
                  "9.70751, 11.464, 15.2689, 23.5812, 41.1998, 77.2645, 149.731", \
                  "10.8487, 12.4831, 16.0853, 24.1168, 41.4633, 77.3361, 149.762");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("20.145, 21.0978, 22.7959, 25.916, 31.9238, 43.7967, 67.4802", \
                  "21.0951, 22.0492, 23.7493, 26.8719, 32.8803, 44.752, 68.4347", \
                  "23.3198, 24.2727, 25.9733, 29.0992, 35.1126, 46.9867, 70.6689", \
                  "29.0537, 30.0045, 31.7046, 34.8341, 40.8556, 52.7392, 76.4277", \
                  "41.8529, 42.8058, 44.5089, 47.6423, 53.6713, 65.5667, 89.2669", \
                  "70.5905, 71.555, 73.2678, 76.4074, 82.4415, 94.3457, 118.057", \
                  "124.976, 126.465, 128.772, 132.388, 138.64, 150.57, 174.14");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("4.69708, 5.63149, 7.55759, 11.5711, 19.8603, 36.7146, 70.5559", \
                  "4.69826, 5.63267, 7.55956, 11.5704, 19.8602, 36.7152, 70.5578", \
                  "4.70353, 5.63656, 7.56172, 11.5717, 19.8601, 36.715, 70.5572", \
                  "4.71292, 5.64793, 7.57125, 11.5739, 19.861, 36.7151, 70.5578", \
                  "4.74488, 5.67359, 7.58624, 11.5822, 19.8625, 36.7153, 70.5578", \
                  "4.87268, 5.76744, 7.63997, 11.6028, 19.8676, 36.7158, 70.558", \
                  "8.73089, 9.31195, 10.6261, 13.7495, 21.0891, 37.1783, 70.6762");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("75.9061, 77.5163, 80.4626, 86.1145, 97.3053, 119.639, 164.267", \
                  "76.9604, 78.5723, 81.5172, 87.1685, 98.3596, 120.693, 165.322", \
                  "79.3931, 81.0034, 83.9488, 89.6003, 100.792, 123.125, 167.755", \
                  "85.6485, 87.2584, 90.2043, 95.8564, 107.047, 129.381, 174.011", \
                  "99.6304, 101.242, 104.187, 109.838, 121.029, 143.363, 187.992", \
                  "131.159, 132.771, 135.715, 141.367, 152.558, 174.892, 219.521", \
                  "196.25, 197.862, 200.808, 206.459, 217.65, 239.983, 284.611");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("8.43772, 10.2958, 14.3176, 22.9478, 40.8747, 77.1102, 149.687", \
                  "8.43838, 10.2913, 14.3203, 22.948, 40.875, 77.11, 149.686", \
                  "8.43939, 10.2967, 14.3201, 22.9471, 40.8746, 77.1096, 149.687", \
                  "8.43903, 10.2966, 14.3183, 22.9477, 40.8752, 77.1092, 149.688", \
                  "8.43861, 10.2915, 14.3204, 22.948, 40.8749, 77.1099, 149.686", \
                  "8.43875, 10.2916, 14.3205, 22.9481, 40.875, 77.11, 149.686", \
                  "8.43772, 10.292, 14.3207, 22.9487, 40.8754, 77.1104, 149.687");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("67.5708, 68.5381, 70.2523, 73.3895, 79.4153, 91.3229, 115.053", \
                  "68.528, 69.4953, 71.2091, 74.3463, 80.3721, 92.2797, 116.01", \
                  "70.7531, 71.7203, 73.4341, 76.5713, 82.5969, 94.5044, 118.235", \
                  "76.4737, 77.441, 79.1552, 82.2924, 88.3181, 100.226, 123.956", \
                  "89.228, 90.1953, 91.9094, 95.0465, 101.072, 112.98, 136.71", \
                  "118.018, 118.985, 120.699, 123.837, 129.862, 141.77, 165.5", \
                  "179.333, 180.3, 182.013, 185.148, 191.173, 203.081, 226.812");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("5.05043, 5.92746, 7.77467, 11.7128, 19.9717, 36.8434, 70.7199", \
                  "5.05015, 5.927, 7.77608, 11.712, 19.9715, 36.8433, 70.7198", \
                  "5.04985, 5.92682, 7.77519, 11.7119, 19.9716, 36.8437, 70.7197", \
                  "5.05047, 5.92751, 7.77475, 11.7128, 19.9717, 36.8434, 70.7199", \
                  "5.05075, 5.92737, 7.77421, 11.7127, 19.972, 36.842, 70.7188", \
                  "5.05076, 5.92741, 7.77421, 11.7127, 19.972, 36.8417, 70.7166", \
                  "5.04918, 5.92599, 7.77641, 11.713, 19.9715, 36.8428, 70.7177");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00128764, 0.00129314, 0.00130122, 0.00131073, 0.00131963, 0.00132691, 0.00131988", \
                  "0.0013074, 0.00131274, 0.00132026, 0.0013295, 0.00133901, 0.00134717, 0.00134072", \
                  "0.00132153, 0.00132677, 0.00133406, 0.00134304, 0.00135258, 0.0013614, 0.00135524", \
                  "0.00132379, 0.00132915, 0.00133672, 0.0013456, 0.00135446, 0.00136274, 0.00135698", \
                  "0.00132748, 0.00133251, 0.00134014, 0.00134795, 0.00135555, 0.00136302, 0.00135756", \
                  "0.00133291, 0.00133732, 0.00134353, 0.00135086, 0.00135799, 0.00136432, 0.00135824", \
                  "0.00134361, 0.00134751, 0.00135256, 0.00135942, 0.00136587, 0.00137165, 0.00136643");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00267981, 0.00268499, 0.00269072, 0.00269684, 0.00269979, 0.00270423, 0.00270059", \
                  "0.0026884, 0.00269368, 0.00269963, 0.0027062, 0.00270887, 0.00271315, 0.00271106", \
                  "0.002699, 0.00270404, 0.00270999, 0.00271674, 0.00272006, 0.00272441, 0.00272092", \
                  "0.0027121, 0.00271658, 0.00272206, 0.00272923, 0.00273335, 0.0027388, 0.0027361", \
                  "0.0027304, 0.00273444, 0.00273959, 0.00274684, 0.00275182, 0.00275886, 0.00275777", \
                  "0.0027572, 0.00276098, 0.00276582, 0.00277267, 0.00277808, 0.00278623, 0.00278626", \
                  "0.00279899, 0.00280239, 0.00280673, 0.00281351, 0.00281843, 0.00282683, 0.00282879");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00245649, 0.00246112, 0.00246784, 0.002477, 0.00248783, 0.0024964, 0.00248977", \
                  "0.0024549, 0.0024595, 0.00246624, 0.00247544, 0.00248619, 0.00249483, 0.0024883", \
                  "0.00244995, 0.00245457, 0.0024613, 0.00247048, 0.00248121, 0.00249018, 0.00248331", \
                  "0.00243797, 0.00244258, 0.00244929, 0.00245845, 0.00246916, 0.00247772, 0.00247072", \
                  "0.0024203, 0.00242486, 0.00243155, 0.00244071, 0.00245134, 0.00245988, 0.00245336", \
                  "0.00240199, 0.00240652, 0.00241317, 0.00242223, 0.00243279, 0.00244169, 0.00243565", \
                  "0.00238429, 0.00238879, 0.00239528, 0.00240386, 0.00241393, 0.00242323, 0.00241826");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00302486, 0.00303008, 0.00303749, 0.00304654, 0.00305529, 0.00306138, 0.00305459", \
                  "0.0030245, 0.0030297, 0.00303706, 0.00304609, 0.00305484, 0.00306093, 0.00305421", \
                  "0.00302194, 0.00302713, 0.0030345, 0.0030435, 0.00305232, 0.00305834, 0.00305162", \
                  "0.00301384, 0.00301907, 0.00302647, 0.00303552, 0.00304424, 0.0030503, 0.00304346", \
                  "0.00299881, 0.00300403, 0.00301143, 0.00302047, 0.00302911, 0.00303532, 0.00302736", \
                  "0.00298004, 0.00298526, 0.00299265, 0.00300166, 0.00301024, 0.00301614, 0.00300882", \
                  "0.00295931, 0.00296437, 0.00297151, 0.00298006, 0.00298827, 0.00299389, 0.00298597");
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
          values ("39.8891, 41.4655, 44.4161, 50.0862, 61.2936, 83.6372, 128.272", \
                  "40.8377, 42.4144, 45.3624, 51.0336, 62.2383, 84.5816, 129.223", \
                  "43.0618, 44.6386, 47.5888, 53.258, 64.4605, 86.8, 131.44", \
                  "48.8216, 50.3986, 53.3474, 59.0187, 70.2207, 92.5581, 137.196", \
                  "61.6799, 63.2568, 66.2056, 71.8756, 83.0767, 105.413, 150.05", \
                  "90.5501, 92.125, 95.0734, 100.737, 111.935, 134.269, 178.909", \
                  "148.511, 150.082, 153.026, 158.684, 169.875, 192.207, 236.845");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("8.33294, 10.2955, 14.4354, 23.1593, 41.1039, 77.3531, 149.942", \
                  "8.34274, 10.2965, 14.435, 23.1578, 41.1049, 77.3486, 149.946", \
                  "8.34309, 10.2933, 14.4356, 23.1581, 41.1046, 77.347, 149.941", \
                  "8.35327, 10.3074, 14.4432, 23.1577, 41.1051, 77.3473, 149.947", \
                  "8.39312, 10.3358, 14.4624, 23.1583, 41.1052, 77.3473, 149.947", \
                  "8.43091, 10.3712, 14.4856, 23.1606, 41.1049, 77.349, 149.944", \
                  "10.386, 11.9741, 15.6054, 23.7275, 41.2523, 77.3582, 149.931");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("49.0867, 50.6075, 53.1137, 57.1669, 63.9587, 76.2503, 100.091", \
                  "50.5259, 52.0482, 54.5562, 58.6094, 65.4008, 77.6923, 101.533", \
                  "53.2768, 54.8013, 57.3102, 61.3642, 68.1548, 80.4459, 104.288", \
                  "59.4205, 60.9425, 63.4509, 67.5039, 74.2935, 86.5834, 110.425", \
                  "72.615, 74.1262, 76.627, 80.6772, 87.4669, 99.7587, 123.601", \
                  "102.457, 103.96, 106.442, 110.481, 117.273, 129.57, 153.42", \
                  "163.576, 165.064, 167.531, 171.551, 178.337, 190.633, 214.485");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("7.98384, 8.96926, 10.8692, 14.5965, 22.2323, 38.3926, 71.8095", \
                  "7.99152, 8.98177, 10.8805, 14.6042, 22.2303, 38.3914, 71.8092", \
                  "8.00422, 8.99, 10.8888, 14.609, 22.2262, 38.3906, 71.8114", \
                  "7.98872, 8.97658, 10.8766, 14.6005, 22.2268, 38.3897, 71.8107", \
                  "7.96713, 8.96323, 10.8603, 14.5864, 22.2246, 38.3873, 71.8103", \
                  "7.96076, 8.9708, 10.882, 14.5882, 22.2013, 38.378, 71.8081", \
                  "9.89789, 10.7213, 12.3993, 15.9262, 23.282, 38.9653, 71.9447");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("61.6917, 63.332, 66.3709, 72.1251, 83.3515, 105.702, 150.336", \
                  "62.6455, 64.2865, 67.3265, 73.0802, 84.3068, 106.657, 151.292", \
                  "64.8708, 66.5117, 69.5517, 75.3055, 86.5317, 108.883, 153.518", \
                  "70.596, 72.2362, 75.2751, 81.0293, 92.2555, 114.605, 159.239", \
                  "83.3491, 84.9892, 88.0282, 93.7821, 105.008, 127.357, 171.99", \
                  "112.137, 113.777, 116.816, 122.57, 133.795, 156.142, 200.775", \
                  "173.404, 175.043, 178.08, 183.832, 195.053, 217.397, 262.034");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("8.55549, 10.61, 14.8607, 23.5424, 41.3469, 77.3845, 149.943", \
                  "8.5578, 10.6138, 14.8631, 23.5412, 41.3457, 77.3863, 149.941", \
                  "8.55622, 10.611, 14.8612, 23.5414, 41.3458, 77.3861, 149.941", \
                  "8.55727, 10.6141, 14.8631, 23.5425, 41.3476, 77.385, 149.943", \
                  "8.55798, 10.6128, 14.8668, 23.5506, 41.3529, 77.3864, 149.943", \
                  "8.56995, 10.6296, 14.8875, 23.5701, 41.3678, 77.3915, 149.943", \
                  "8.65157, 10.6835, 14.9078, 23.5659, 41.3565, 77.3884, 149.943");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("73.8499, 75.4456, 78.0565, 82.2146, 89.0726, 101.376, 125.193", \
                  "74.9051, 76.5016, 79.1108, 83.2694, 90.1276, 102.431, 126.248", \
                  "77.338, 78.9327, 81.5424, 85.7009, 92.559, 104.862, 128.68", \
                  "83.5924, 85.1878, 87.7986, 91.9565, 98.8141, 111.117, 134.934", \
                  "97.5768, 99.1731, 101.782, 105.94, 112.797, 125.099, 148.917", \
                  "129.108, 130.704, 133.313, 137.47, 144.327, 156.632, 180.453", \
                  "194.229, 195.824, 198.431, 202.585, 209.439, 221.748, 245.578");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("8.47442, 9.48207, 11.3611, 14.9725, 22.4084, 38.4091, 71.8124", \
                  "8.47667, 9.48088, 11.3544, 14.9694, 22.4072, 38.4088, 71.8118", \
                  "8.4762, 9.48151, 11.3599, 14.9693, 22.4072, 38.4094, 71.8138", \
                  "8.4746, 9.48165, 11.3611, 14.9723, 22.4085, 38.4097, 71.8132", \
                  "8.47663, 9.4808, 11.3545, 14.9696, 22.4077, 38.41, 71.8138", \
                  "8.47648, 9.48075, 11.3544, 14.97, 22.408, 38.4161, 71.8147", \
                  "8.47393, 9.48139, 11.3585, 14.9743, 22.4111, 38.4261, 71.8158");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00196818, 0.00206337, 0.00224972, 0.0026161, 0.00333908, 0.00477987, 0.00765438", \
                  "0.00196487, 0.00206002, 0.00224632, 0.0026133, 0.00333659, 0.00477793, 0.0076528", \
                  "0.00195763, 0.00205255, 0.00223866, 0.00260548, 0.00332934, 0.00477154, 0.00764666", \
                  "0.00194282, 0.00203713, 0.00222242, 0.00258888, 0.00331277, 0.00475587, 0.00763161", \
                  "0.00192478, 0.00201846, 0.00220317, 0.00256932, 0.00329356, 0.00473773, 0.00761515", \
                  "0.00191478, 0.00200821, 0.00219262, 0.00255844, 0.00328293, 0.00472794, 0.00760688", \
                  "0.00192003, 0.00201324, 0.00219702, 0.00256233, 0.0032862, 0.00473162, 0.00761079");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00230786, 0.0022244, 0.00205386, 0.00170443, 0.000992845, -0.000442067, -0.00332563", \
                  "0.00231491, 0.00223144, 0.00206062, 0.00171107, 0.000999853, -0.000434639, -0.00331801", \
                  "0.00231411, 0.00223052, 0.00205943, 0.00170959, 0.000998521, -0.000435406, -0.00331859", \
                  "0.00230186, 0.0022179, 0.00204621, 0.00169569, 0.000984431, -0.000448901, -0.00333118", \
                  "0.00228788, 0.00220308, 0.00203062, 0.00167899, 0.000967325, -0.000465239, -0.00334585", \
                  "0.00227569, 0.00219024, 0.0020168, 0.00166481, 0.00095321, -0.000478958, -0.00335825", \
                  "0.00227413, 0.00218817, 0.00201385, 0.00166143, 0.00094953, -0.000482425, -0.00336023");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00329815, 0.00339322, 0.00358058, 0.00394992, 0.00467882, 0.00612436, 0.00900051", \
                  "0.00329548, 0.00339051, 0.0035779, 0.00394719, 0.00467626, 0.00612188, 0.00899741", \
                  "0.00329001, 0.00338505, 0.00357247, 0.00394175, 0.00467092, 0.00611666, 0.00899266", \
                  "0.00327829, 0.00337343, 0.0035608, 0.00393008, 0.00465899, 0.00610481, 0.0089814", \
                  "0.00325911, 0.00335426, 0.0035416, 0.00391033, 0.00463866, 0.00608429, 0.00896032", \
                  "0.00323536, 0.00333015, 0.00351694, 0.00388497, 0.00461271, 0.00605801, 0.00893465", \
                  "0.0032117, 0.00330601, 0.0034922, 0.00385958, 0.00458685, 0.00603195, 0.00890872");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.0031128, 0.00302833, 0.00285712, 0.00250956, 0.00180375, 0.000375267, -0.00250336", \
                  "0.00311183, 0.00302737, 0.00285615, 0.00250866, 0.00180287, 0.000374436, -0.00250417", \
                  "0.00310707, 0.0030226, 0.00285137, 0.00250384, 0.00179809, 0.000369898, -0.00250887", \
                  "0.00309622, 0.00301171, 0.00284038, 0.00249261, 0.0017867, 0.000358432, -0.00252019", \
                  "0.00307833, 0.00299373, 0.00282211, 0.00247371, 0.00176712, 0.000338822, -0.00253907", \
                  "0.00305546, 0.00297051, 0.00279817, 0.0024486, 0.0017409, 0.000312491, -0.00256443", \
                  "0.00302969, 0.00294414, 0.00277074, 0.00241981, 0.00171094, 0.000282508, -0.00259318");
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

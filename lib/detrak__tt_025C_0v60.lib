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
    cell_leakage_power : 3.54754;
    leakage_power () {
      when : "!A";
      value : 0.153199;
    }
    leakage_power () {
      when : "A";
      value : 6.94189;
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
      capacitance : 0.00219576;
      rise_capacitance : 0.00219624;
      fall_capacitance : 0.00219528;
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
          values ("5.0488, 6.46801, 9.26969, 14.8676, 26.0312, 48.3394, 92.946", \
                  "5.99718, 7.41555, 10.2327, 15.8253, 26.9935, 49.3028, 93.9045", \
                  "8.23622, 9.64623, 12.4674, 18.0663, 29.2384, 51.5473, 96.1589", \
                  "14.0286, 15.4288, 18.2385, 23.8339, 35.0103, 57.3274, 101.935", \
                  "26.2425, 28.1911, 31.0923, 36.6689, 47.8386, 70.1577, 114.766", \
                  "46.6653, 51.2368, 57.6249, 65.5147, 76.7437, 99.0693, 143.697", \
                  "76.0132, 86.3059, 100.752, 118.811, 139.382, 163.332, 207.993");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("6.00001, 8.25971, 12.8068, 21.8887, 40.0403, 76.3372, 148.935", \
                  "5.98578, 8.26109, 12.8058, 21.886, 40.0413, 76.326, 148.904", \
                  "5.99593, 8.26004, 12.8063, 21.887, 40.0432, 76.3396, 148.936", \
                  "6.29917, 8.34236, 12.8082, 21.8855, 40.0412, 76.328, 148.903", \
                  "10.4567, 11.3971, 14.3755, 22.1458, 40.0426, 76.3275, 148.93", \
                  "24.5089, 25.041, 25.5681, 28.9585, 42.0988, 76.3369, 148.934", \
                  "55.1843, 56.6426, 58.1765, 59.4429, 62.3458, 84.2966, 149.115");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("3.20168, 3.95008, 5.43504, 8.40202, 14.324, 26.1604, 49.8277", \
                  "4.23498, 4.98928, 6.47907, 9.45069, 15.376, 27.214, 50.8836", \
                  "6.66334, 7.42464, 8.92403, 11.9037, 17.8354, 29.6772, 53.3495", \
                  "12.9668, 13.7272, 15.2292, 18.2174, 24.1593, 36.0095, 59.6862", \
                  "26.2804, 27.543, 29.3116, 32.2916, 38.2364, 50.0946, 73.7791", \
                  "51.7173, 54.5747, 58.5919, 63.6613, 69.997, 81.8501, 105.539", \
                  "98.5747, 104.921, 113.791, 125.017, 138.061, 152.499, 176.156");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("2.82192, 3.87888, 5.9969, 10.2306, 18.6992, 35.6308, 69.4945", \
                  "2.82106, 3.87969, 5.99654, 10.2297, 18.6984, 35.6317, 69.4952", \
                  "2.82285, 3.88012, 5.9975, 10.2315, 18.6988, 35.6313, 69.4958", \
                  "3.09875, 3.98489, 5.99876, 10.2321, 18.6992, 35.6308, 69.4956", \
                  "5.90475, 6.16126, 7.26102, 10.5444, 18.6984, 35.6317, 69.4956", \
                  "13.6968, 14.1187, 14.6249, 15.54, 20.5784, 35.6577, 69.4941", \
                  "30.9917, 31.8308, 32.8277, 33.8764, 34.7874, 42.2508, 70.0669");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00096431, 0.00114529, 0.00150633, 0.00222666, 0.00366534, 0.00654196, 0.0122913", \
                  "0.00096043, 0.00114229, 0.00150437, 0.00222553, 0.00366422, 0.00654109, 0.012293", \
                  "0.000953559, 0.0011365, 0.00150008, 0.00222272, 0.00366309, 0.00654048, 0.0122911", \
                  "0.000945455, 0.00112832, 0.00149245, 0.00221654, 0.00365809, 0.0065371, 0.0122914", \
                  "0.000939722, 0.00112182, 0.00148478, 0.00220812, 0.00365016, 0.00653049, 0.0122835", \
                  "0.000937042, 0.00111821, 0.00147933, 0.00220124, 0.00364272, 0.0065233, 0.0122766", \
                  "0.000942933, 0.00112215, 0.00148149, 0.00219961, 0.00363947, 0.00651752, 0.0122709");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("-0.000215584, -0.00039392, -0.000752274, -0.00147107, -0.00291038, -0.00579007, -0.0115501", \
                  "-0.000223673, -0.000400244, -0.000756742, -0.00147401, -0.00291229, -0.00579138, -0.011551", \
                  "-0.000236288, -0.000410698, -0.000764384, -0.00147895, -0.0029152, -0.00579301, -0.011552", \
                  "-0.000253666, -0.000427056, -0.000778196, -0.00148899, -0.00292152, -0.00579661, -0.0115539", \
                  "-0.000268403, -0.000442969, -0.000794507, -0.00150365, -0.00293255, -0.00580371, -0.011558", \
                  "-0.000278876, -0.00045494, -0.000808503, -0.00151927, -0.00294762, -0.00581557, -0.0115659", \
                  "-0.000281772, -0.00046023, -0.000816678, -0.00153071, -0.00296214, -0.00583085, -0.0115787");
        }
      }
    }
  }

  cell ("detrak__ha_1") {
    area : 24.3984;
    cell_leakage_power : 30.084;
    leakage_power () {
      when : "!A&!B";
      value : 28.2768;
    }
    leakage_power () {
      when : "!A&B";
      value : 21.5895;
    }
    leakage_power () {
      when : "A&!B";
      value : 28.3611;
    }
    leakage_power () {
      when : "A&B";
      value : 42.1088;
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
      capacitance : 0.00746174;
      rise_capacitance : 0.00745696;
      fall_capacitance : 0.00746652;
      max_transition : 180;
    }
    pin ("B") {
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.0025267;
      rise_capacitance : 0.00252849;
      fall_capacitance : 0.00252491;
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
          values ("37.1773, 38.9038, 41.9725, 47.7053, 58.9402, 81.2424, 125.825", \
                  "39.9388, 41.6513, 44.7133, 50.4426, 61.6777, 83.9886, 128.579", \
                  "43.3813, 45.0884, 48.146, 53.8717, 65.1057, 87.4243, 132.023", \
                  "48.2819, 49.9994, 53.0606, 58.7914, 70.0261, 92.3427, 136.942", \
                  "57.1483, 58.9006, 61.9878, 67.7181, 78.9571, 101.269, 145.861", \
                  "79.0452, 80.8535, 84.0065, 89.7656, 100.998, 123.338, 167.915", \
                  "135.617, 137.557, 140.868, 146.743, 157.985, 180.309, 224.862");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("9.14891, 10.9293, 14.831, 23.2879, 41.038, 77.1761, 149.692", \
                  "9.08671, 10.8774, 14.7904, 23.2571, 41.0211, 77.164, 149.692", \
                  "9.06639, 10.8574, 14.7715, 23.242, 41.0121, 77.1586, 149.691", \
                  "9.12503, 10.9119, 14.8169, 23.2722, 41.0281, 77.169, 149.692", \
                  "9.37529, 11.1227, 14.9797, 23.3866, 41.0827, 77.207, 149.699", \
                  "9.71266, 11.4636, 15.2734, 23.5874, 41.1996, 77.2644, 149.731", \
                  "10.8495, 12.4826, 16.0866, 24.1181, 41.4635, 77.3357, 149.762");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("20.1454, 21.0979, 22.7959, 25.9162, 31.9238, 43.7963, 67.4804", \
                  "21.096, 22.0492, 23.7493, 26.8721, 32.8809, 44.7526, 68.4349", \
                  "23.3175, 24.2707, 25.9716, 29.0979, 35.1111, 46.9853, 70.6678", \
                  "29.0547, 30.0048, 31.705, 34.8347, 40.8563, 52.7401, 76.4282", \
                  "41.8527, 42.8049, 44.5082, 47.642, 53.6713, 65.5665, 89.2669", \
                  "70.589, 71.5537, 73.267, 76.4063, 82.4404, 94.3445, 118.056", \
                  "124.967, 126.466, 128.772, 132.388, 138.64, 150.57, 174.139");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("4.69436, 5.63065, 7.56096, 11.5696, 19.8605, 36.7151, 70.5575", \
                  "4.6946, 5.62926, 7.56022, 11.569, 19.8603, 36.715, 70.5575", \
                  "4.70184, 5.63661, 7.56248, 11.5707, 19.8602, 36.715, 70.5575", \
                  "4.71089, 5.64472, 7.57088, 11.5737, 19.8603, 36.7151, 70.5574", \
                  "4.7397, 5.66748, 7.5866, 11.5804, 19.8625, 36.7152, 70.5575", \
                  "4.87431, 5.76789, 7.63996, 11.6028, 19.8675, 36.7156, 70.5566", \
                  "8.73367, 9.30667, 10.6325, 13.7465, 21.0898, 37.1767, 70.6734");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("76.0534, 77.6638, 80.6081, 86.2592, 97.4498, 119.783, 164.413", \
                  "77.1037, 78.7143, 81.6586, 87.3095, 98.5004, 120.834, 165.464", \
                  "79.5371, 81.1464, 84.091, 89.7418, 100.933, 123.266, 167.896", \
                  "85.7926, 87.4017, 90.3463, 95.9969, 107.188, 129.522, 174.152", \
                  "99.7742, 101.383, 104.328, 109.979, 121.17, 143.503, 188.132", \
                  "131.302, 132.913, 135.857, 141.508, 152.699, 175.032, 219.662", \
                  "196.395, 198.006, 200.95, 206.601, 217.792, 240.125, 284.754");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("8.42844, 10.2868, 14.3147, 22.946, 40.8746, 77.1075, 149.687", \
                  "8.43103, 10.2859, 14.3152, 22.9461, 40.8744, 77.1077, 149.686", \
                  "8.43373, 10.2917, 14.3162, 22.9452, 40.8739, 77.1089, 149.686", \
                  "8.43388, 10.2921, 14.3161, 22.9451, 40.8746, 77.1074, 149.688", \
                  "8.43401, 10.2929, 14.3145, 22.9458, 40.8743, 77.1097, 149.687", \
                  "8.43021, 10.2903, 14.3129, 22.9462, 40.8737, 77.1073, 149.688", \
                  "8.43325, 10.287, 14.3172, 22.9469, 40.8747, 77.1078, 149.687");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("67.5748, 68.5422, 70.2565, 73.3937, 79.4195, 91.327, 115.057", \
                  "68.5322, 69.4995, 71.2133, 74.3506, 80.3763, 92.2839, 116.014", \
                  "70.7572, 71.7244, 73.4384, 76.5756, 82.6012, 94.5086, 118.239", \
                  "76.4773, 77.4447, 79.159, 82.2962, 88.322, 100.23, 123.96", \
                  "89.2323, 90.1996, 91.9139, 95.051, 101.077, 112.984, 136.714", \
                  "118.023, 118.99, 120.704, 123.841, 129.867, 141.774, 165.504", \
                  "179.335, 180.301, 182.014, 185.15, 191.176, 203.083, 226.814");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("5.05059, 5.92768, 7.77463, 11.7128, 19.9718, 36.8421, 70.7182", \
                  "5.05038, 5.92719, 7.77573, 11.7121, 19.9715, 36.8432, 70.7194", \
                  "5.05035, 5.92727, 7.77362, 11.7123, 19.9717, 36.8424, 70.7172", \
                  "5.05051, 5.92772, 7.77442, 11.7128, 19.9715, 36.8432, 70.7195", \
                  "5.05081, 5.92776, 7.77483, 11.7128, 19.9718, 36.8427, 70.7192", \
                  "5.05084, 5.92774, 7.77475, 11.7128, 19.9718, 36.8428, 70.7192", \
                  "5.04748, 5.92642, 7.7744, 11.7127, 19.9708, 36.8421, 70.7178");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00128904, 0.00129454, 0.00130263, 0.00131214, 0.00132108, 0.00132846, 0.00132117", \
                  "0.00130879, 0.00131414, 0.00132167, 0.00133089, 0.00134025, 0.00134875, 0.0013421", \
                  "0.00132291, 0.00132811, 0.00133538, 0.00134435, 0.00135384, 0.00136277, 0.0013568", \
                  "0.00132521, 0.00133054, 0.00133812, 0.00134697, 0.00135578, 0.00136425, 0.00135843", \
                  "0.00132888, 0.00133393, 0.00134152, 0.00134937, 0.00135702, 0.00136455, 0.00135873", \
                  "0.00133442, 0.00133876, 0.00134503, 0.00135237, 0.00135949, 0.00136575, 0.00136029", \
                  "0.00134519, 0.00134911, 0.00135415, 0.00136103, 0.00136747, 0.00137321, 0.00136831");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00268037, 0.00268556, 0.00269127, 0.00269757, 0.00270029, 0.0027048, 0.00270269", \
                  "0.00268899, 0.00269428, 0.00270023, 0.0027068, 0.00270946, 0.00271382, 0.0027103", \
                  "0.00269957, 0.00270464, 0.00271059, 0.00271754, 0.00272062, 0.00272501, 0.00272182", \
                  "0.00271266, 0.00271714, 0.00272266, 0.00272982, 0.00273395, 0.00273941, 0.00273787", \
                  "0.00273052, 0.00273457, 0.00273971, 0.00274697, 0.00275194, 0.00275898, 0.00275896", \
                  "0.00275758, 0.00276137, 0.00276623, 0.0027731, 0.00277855, 0.00278664, 0.00278714", \
                  "0.00279946, 0.00280297, 0.00280731, 0.00281408, 0.00281905, 0.00282744, 0.00282961");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00245861, 0.00246322, 0.00246996, 0.00247912, 0.00248982, 0.0024986, 0.00249207", \
                  "0.00245695, 0.00246155, 0.0024683, 0.00247747, 0.0024882, 0.00249702, 0.00249061", \
                  "0.00245204, 0.00245665, 0.00246338, 0.00247256, 0.0024833, 0.00249232, 0.00248558", \
                  "0.00244003, 0.00244463, 0.00245135, 0.00246051, 0.00247118, 0.00247989, 0.00247323", \
                  "0.00242236, 0.00242694, 0.00243363, 0.00244279, 0.00245352, 0.00246211, 0.00245534", \
                  "0.00240408, 0.00240863, 0.00241527, 0.00242433, 0.00243488, 0.00244388, 0.00243768", \
                  "0.00238643, 0.00239093, 0.00239743, 0.00240601, 0.00241608, 0.00242549, 0.00242065");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00302494, 0.00303017, 0.00303758, 0.00304664, 0.00305536, 0.00306147, 0.00305418", \
                  "0.00302459, 0.00302979, 0.00303715, 0.00304619, 0.00305493, 0.00306104, 0.00305429", \
                  "0.00302201, 0.00302721, 0.00303459, 0.00304358, 0.00305236, 0.00305846, 0.00305051", \
                  "0.00301391, 0.00301914, 0.00302655, 0.0030356, 0.00304433, 0.0030504, 0.00304358", \
                  "0.00299891, 0.00300413, 0.00301153, 0.00302057, 0.00302926, 0.00303522, 0.00302822", \
                  "0.00298016, 0.00298538, 0.00299277, 0.00300178, 0.0030104, 0.00301622, 0.00300917", \
                  "0.0029593, 0.00296439, 0.00297154, 0.00298011, 0.00298828, 0.00299394, 0.00298662");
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
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("25.8343, 27.4566, 30.4448, 36.1363, 47.3372, 69.6531, 114.254", \
                  "27.1821, 28.8054, 31.7909, 37.4843, 48.6926, 71.0168, 115.619", \
                  "29.7307, 31.3532, 34.3355, 40.0273, 51.2384, 73.571, 118.182", \
                  "35.3459, 36.9618, 39.9432, 45.6239, 56.8316, 79.1692, 123.791", \
                  "47.3976, 49.0119, 51.9932, 57.6717, 68.8785, 91.2186, 135.85", \
                  "75.1435, 76.7619, 79.7442, 85.4237, 96.6306, 118.973, 163.609", \
                  "135.277, 137.108, 140.273, 146.035, 157.235, 179.536, 224.146");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("8.32732, 10.2934, 14.4343, 23.1247, 41.0407, 77.2865, 149.868", \
                  "8.3403, 10.2915, 14.4342, 23.1233, 41.0425, 77.2837, 149.884", \
                  "8.33845, 10.2945, 14.4362, 23.1236, 41.0437, 77.2809, 149.882", \
                  "8.35615, 10.3068, 14.4449, 23.1269, 41.0432, 77.2828, 149.884", \
                  "8.38051, 10.3386, 14.4642, 23.1368, 41.0458, 77.2794, 149.867", \
                  "8.43126, 10.3711, 14.4864, 23.1446, 41.0475, 77.2835, 149.885", \
                  "10.3881, 11.9766, 15.6061, 23.7284, 41.251, 77.3248, 149.862");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("36.4135, 37.8727, 40.2953, 44.2488, 50.9501, 63.187, 87.0051", \
                  "36.5337, 37.9955, 40.4158, 44.3687, 51.0702, 63.3068, 87.1244", \
                  "37.6376, 39.096, 41.5122, 45.462, 52.1638, 64.402, 88.2201", \
                  "42.0272, 43.4755, 45.8812, 49.825, 56.5278, 68.7722, 92.5947", \
                  "52.8523, 54.2889, 56.6845, 60.6218, 67.3248, 79.5767, 103.41", \
                  "78.3897, 79.8018, 82.1736, 86.0934, 92.7888, 105.044, 128.887", \
                  "131.903, 133.613, 136.329, 140.59, 147.618, 160.066, 183.891");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("7.71425, 8.73985, 10.7026, 14.5073, 22.2343, 38.3932, 71.8089", \
                  "7.70963, 8.7347, 10.6862, 14.5014, 22.2306, 38.392, 71.81", \
                  "7.68952, 8.71883, 10.6748, 14.495, 22.2271, 38.3905, 71.8098", \
                  "7.65019, 8.69484, 10.6743, 14.4966, 22.228, 38.3902, 71.8091", \
                  "7.62015, 8.67493, 10.662, 14.4873, 22.2253, 38.3871, 71.8084", \
                  "7.48967, 8.5614, 10.5757, 14.4365, 22.1972, 38.3781, 71.8067", \
                  "9.87869, 10.704, 12.417, 15.934, 23.2842, 38.9667, 71.942");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("39.9165, 41.4936, 44.4422, 50.1147, 61.3216, 83.6653, 128.306", \
                  "40.8654, 42.4424, 45.3923, 51.0622, 62.2665, 84.6102, 129.252", \
                  "43.092, 44.6692, 47.618, 53.2887, 64.491, 86.8311, 131.472", \
                  "48.8501, 50.4268, 53.3784, 59.0464, 70.2493, 92.5868, 137.225", \
                  "61.709, 63.2863, 66.2348, 71.9053, 83.1063, 105.443, 150.08", \
                  "90.5767, 92.1522, 95.1007, 100.764, 111.962, 134.297, 178.932", \
                  "148.549, 150.122, 153.065, 158.725, 169.915, 192.246, 236.881");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("8.25808, 10.2497, 14.4257, 23.1583, 41.1048, 77.3468, 149.946", \
                  "8.25493, 10.2525, 14.426, 23.159, 41.1046, 77.3532, 149.936", \
                  "8.2569, 10.251, 14.4253, 23.1583, 41.1049, 77.3467, 149.946", \
                  "8.26169, 10.2503, 14.4251, 23.1576, 41.104, 77.3482, 149.945", \
                  "8.25777, 10.2499, 14.4255, 23.1584, 41.1049, 77.3474, 149.945", \
                  "8.26405, 10.2534, 14.4267, 23.1614, 41.1039, 77.3501, 149.933", \
                  "8.30954, 10.2856, 14.4432, 23.1659, 41.1075, 77.349, 149.949");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("49.1264, 50.6476, 53.1543, 57.2081, 64.0003, 76.2921, 100.133", \
                  "50.5652, 52.0875, 54.5965, 58.6503, 65.4422, 77.7337, 101.575", \
                  "53.3169, 54.8425, 57.3516, 61.4062, 68.1975, 80.4885, 104.33", \
                  "59.4609, 60.9844, 63.4917, 67.5454, 74.3353, 86.6253, 110.466", \
                  "72.6543, 74.1653, 76.6656, 80.7167, 87.507, 99.799, 123.642", \
                  "102.496, 103.997, 106.48, 110.52, 117.313, 129.61, 153.459", \
                  "163.618, 165.107, 167.575, 171.596, 178.383, 190.679, 214.53");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("7.98611, 8.97151, 10.8713, 14.5981, 22.2027, 38.2367, 71.5787", \
                  "7.99419, 8.98458, 10.882, 14.6057, 22.2075, 38.2365, 71.5774", \
                  "8.00897, 8.99209, 10.8897, 14.6105, 22.2105, 38.2393, 71.5794", \
                  "7.98913, 8.9779, 10.8768, 14.5993, 22.2055, 38.2374, 71.5774", \
                  "7.96977, 8.96524, 10.8611, 14.5838, 22.1993, 38.2368, 71.5789", \
                  "7.95341, 8.96039, 10.8882, 14.5962, 22.2027, 38.2396, 71.5804", \
                  "7.96779, 8.97419, 10.9038, 14.6125, 22.2092, 38.2422, 71.5808");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("34.2951, 35.9524, 39.0326, 44.91, 56.2168, 78.5752, 123.211", \
                  "35.3524, 37.0076, 40.0889, 45.9668, 57.2755, 79.6345, 124.271", \
                  "37.7811, 39.4377, 42.5208, 48.3985, 59.7073, 82.0686, 126.705", \
                  "44.0191, 45.6764, 48.7568, 54.6338, 65.9413, 88.3029, 132.942", \
                  "57.8677, 59.5262, 62.6061, 68.4805, 79.7856, 102.144, 146.787", \
                  "89.108, 90.7634, 93.8411, 99.7144, 111.019, 133.377, 178.023", \
                  "157.561, 159.217, 162.289, 168.152, 179.445, 201.801, 246.449");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("8.55871, 10.6145, 14.8635, 23.5411, 41.3455, 77.3859, 149.939", \
                  "8.55444, 10.614, 14.8628, 23.5417, 41.3459, 77.3833, 149.942", \
                  "8.55621, 10.6105, 14.8611, 23.5411, 41.3449, 77.3857, 149.939", \
                  "8.55762, 10.6148, 14.8642, 23.5421, 41.3463, 77.3861, 149.939", \
                  "8.55814, 10.6161, 14.8679, 23.5494, 41.3524, 77.3854, 149.942", \
                  "8.57036, 10.631, 14.8885, 23.57, 41.3676, 77.3906, 149.942", \
                  "8.65356, 10.6858, 14.9087, 23.5664, 41.3565, 77.3874, 149.941");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("60.4488, 61.9525, 64.4191, 68.4248, 75.1777, 87.457, 111.305", \
                  "61.3916, 62.8899, 65.3583, 69.3641, 76.1173, 88.3961, 112.245", \
                  "63.5962, 65.0969, 67.5649, 71.5713, 78.3253, 90.605, 114.453", \
                  "69.314, 70.8163, 73.2825, 77.2875, 84.0414, 96.3229, 120.173", \
                  "81.9515, 83.453, 85.9176, 89.9191, 96.6703, 108.953, 132.807", \
                  "110.312, 111.81, 114.274, 118.272, 125.02, 137.302, 161.161", \
                  "172.705, 174.214, 176.689, 180.694, 187.446, 199.731, 223.597");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("8.14292, 9.10227, 10.951, 14.6545, 22.2959, 38.4096, 71.8122", \
                  "8.15688, 9.10661, 10.9585, 14.6542, 22.2947, 38.4089, 71.8111", \
                  "8.15393, 9.10125, 10.9505, 14.6476, 22.295, 38.4093, 71.8121", \
                  "8.13923, 9.09983, 10.9526, 14.6561, 22.2962, 38.4081, 71.812", \
                  "8.14073, 9.10345, 10.9581, 14.6624, 22.3008, 38.4097, 71.8123", \
                  "8.18488, 9.12784, 10.9934, 14.6867, 22.3144, 38.4162, 71.8127", \
                  "8.3162, 9.24502, 11.0852, 14.7473, 22.3468, 38.4257, 71.8146");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("61.7021, 63.3425, 66.3816, 72.1357, 83.3617, 105.712, 150.347", \
                  "62.6558, 64.2969, 67.337, 73.0908, 84.3173, 106.668, 151.302", \
                  "64.8815, 66.5222, 69.562, 75.3162, 86.5422, 108.893, 153.529", \
                  "70.606, 72.2465, 75.2855, 81.0396, 92.2657, 114.615, 159.249", \
                  "83.3596, 84.9999, 88.0389, 93.7929, 105.018, 127.367, 172", \
                  "112.148, 113.788, 116.827, 122.581, 133.806, 156.153, 200.785", \
                  "173.414, 175.054, 178.092, 183.843, 195.064, 217.408, 262.044");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("8.54947, 10.5388, 14.6648, 23.2921, 41.1163, 77.2692, 149.851", \
                  "8.54606, 10.5362, 14.6637, 23.293, 41.116, 77.2694, 149.85", \
                  "8.54461, 10.5353, 14.6635, 23.293, 41.1165, 77.2689, 149.851", \
                  "8.5494, 10.5389, 14.6648, 23.2921, 41.1163, 77.2692, 149.85", \
                  "8.54974, 10.5389, 14.6649, 23.2921, 41.116, 77.2694, 149.85", \
                  "8.54996, 10.5391, 14.665, 23.2922, 41.1162, 77.2694, 149.85", \
                  "8.55436, 10.5447, 14.6694, 23.2952, 41.1182, 77.2691, 149.851");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("73.9089, 75.5066, 78.1182, 82.2791, 89.1389, 101.442, 125.26", \
                  "74.96, 76.5576, 79.1689, 83.33, 90.19, 102.494, 126.311", \
                  "77.3928, 78.9891, 81.6012, 85.7622, 92.6222, 104.926, 128.743", \
                  "83.6484, 85.2448, 87.8569, 92.0176, 98.877, 111.18, 134.997", \
                  "97.6308, 99.2276, 101.84, 106, 112.859, 125.162, 148.979", \
                  "129.163, 130.76, 133.372, 137.532, 144.391, 156.696, 180.517", \
                  "194.286, 195.883, 198.492, 202.648, 209.503, 221.813, 245.643");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("8.4809, 9.48727, 11.3647, 14.9768, 22.4124, 38.3092, 71.5889", \
                  "8.48293, 9.48691, 11.3619, 14.9766, 22.412, 38.3092, 71.5891", \
                  "8.48118, 9.48919, 11.3678, 14.9771, 22.4125, 38.309, 71.5897", \
                  "8.48071, 9.48901, 11.3678, 14.9777, 22.4131, 38.3094, 71.5889", \
                  "8.48078, 9.48848, 11.3684, 14.9795, 22.413, 38.3081, 71.5899", \
                  "8.48164, 9.48807, 11.3671, 14.9791, 22.4134, 38.308, 71.5884", \
                  "8.48168, 9.48701, 11.3631, 14.9795, 22.4152, 38.3096, 71.5887");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.0019669, 0.00206206, 0.00224837, 0.00261486, 0.00333776, 0.00477872, 0.00765158", \
                  "0.00196348, 0.00205862, 0.00224495, 0.0026119, 0.00333524, 0.00477663, 0.00765131", \
                  "0.00195636, 0.00205129, 0.0022374, 0.00260435, 0.00332804, 0.00477026, 0.00764523", \
                  "0.00194147, 0.00203577, 0.0022211, 0.00258751, 0.00331146, 0.00475464, 0.00763186", \
                  "0.0019235, 0.00201722, 0.00220192, 0.00256807, 0.00329228, 0.00473645, 0.0076143", \
                  "0.0019136, 0.00200703, 0.00219146, 0.00255729, 0.00328181, 0.00472678, 0.00760624", \
                  "0.00191899, 0.00201225, 0.00219603, 0.00256133, 0.0032856, 0.00473074, 0.00760931");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00230703, 0.00222357, 0.00205302, 0.00170358, 0.000992018, -0.000442856, -0.00332653", \
                  "0.00231413, 0.00223064, 0.00205983, 0.00171025, 0.000998941, -0.000435388, -0.00331883", \
                  "0.00231331, 0.0022297, 0.0020586, 0.00170874, 0.000997645, -0.000436227, -0.00331932", \
                  "0.00230066, 0.00221666, 0.00204499, 0.00169446, 0.000983178, -0.000450065, -0.00333235", \
                  "0.00228719, 0.00220239, 0.00202992, 0.00167831, 0.000966667, -0.000465862, -0.00334665", \
                  "0.00227507, 0.0021896, 0.00201617, 0.0016642, 0.00095259, -0.000479594, -0.00335857", \
                  "0.00227362, 0.00218766, 0.00201335, 0.00166095, 0.000949053, -0.000482906, -0.00336055");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00329933, 0.0033944, 0.00358181, 0.0039511, 0.00468004, 0.00612558, 0.0090007", \
                  "0.00329684, 0.00339188, 0.00357924, 0.00394862, 0.00467765, 0.00612331, 0.00899947", \
                  "0.00329133, 0.00338639, 0.0035738, 0.00394309, 0.00467226, 0.00611805, 0.00899295", \
                  "0.00327958, 0.0033747, 0.00356214, 0.00393135, 0.0046603, 0.00610611, 0.00898177", \
                  "0.00326049, 0.00335566, 0.00354294, 0.00391179, 0.00464013, 0.00608563, 0.00896227", \
                  "0.00323671, 0.00333153, 0.00351831, 0.00388632, 0.00461408, 0.00605933, 0.00893622", \
                  "0.00321307, 0.00330744, 0.0034936, 0.003861, 0.00458827, 0.00603339, 0.00891047");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00311364, 0.00302915, 0.00285795, 0.0025104, 0.00180452, 0.000376149, -0.0025024", \
                  "0.00311246, 0.00302797, 0.00285676, 0.00250924, 0.00180343, 0.000375097, -0.00250344", \
                  "0.00310789, 0.00302342, 0.00285219, 0.00250466, 0.00179892, 0.000370755, -0.00250794", \
                  "0.00309705, 0.00301253, 0.0028412, 0.00249343, 0.00178751, 0.000359333, -0.00251914", \
                  "0.00307918, 0.00299458, 0.00282296, 0.00247457, 0.00176803, 0.000339762, -0.00253824", \
                  "0.00305634, 0.0029714, 0.00279906, 0.0024495, 0.00174179, 0.000313431, -0.00256358", \
                  "0.00303068, 0.00294512, 0.00277174, 0.0024208, 0.00171193, 0.000283566, -0.00259205");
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

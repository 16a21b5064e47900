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
      capacitance : 0.00215267;
      rise_capacitance : 0.00215311;
      fall_capacitance : 0.00215224;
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
          values ("5.02907, 6.45008, 9.25296, 14.8464, 26.0111, 48.3152, 92.9238", \
                  "5.9786, 7.40259, 10.2103, 15.8052, 26.9723, 49.2783, 93.8869", \
                  "8.22054, 9.64012, 12.4454, 18.0474, 29.2165, 51.5279, 96.1368", \
                  "14.0131, 15.4137, 18.2211, 23.815, 34.9887, 57.3053, 101.916", \
                  "26.2143, 28.1649, 31.0716, 36.6508, 47.8191, 70.1348, 114.752", \
                  "46.6067, 51.2002, 57.5988, 65.4949, 76.7257, 99.051, 143.677", \
                  "75.9955, 86.2623, 100.702, 118.776, 139.355, 163.31, 207.97");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("6.01533, 8.27764, 12.8241, 21.9103, 40.0616, 76.3586, 148.955", \
                  "6.01389, 8.27769, 12.8236, 21.91, 40.0616, 76.3587, 148.955", \
                  "6.01765, 8.27747, 12.8249, 21.9089, 40.0594, 76.3564, 148.954", \
                  "6.32956, 8.36462, 12.8278, 21.9028, 40.0544, 76.3552, 148.953", \
                  "10.5235, 11.4634, 14.4104, 22.1738, 40.0624, 76.3587, 148.955", \
                  "24.6529, 25.1482, 25.656, 29.0403, 42.1305, 76.3548, 148.953", \
                  "55.3665, 56.7301, 58.3108, 59.4996, 62.4227, 84.3473, 149.136");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("3.18687, 3.93274, 5.42109, 8.38765, 14.3094, 26.1456, 49.8132", \
                  "4.2231, 4.97445, 6.46547, 9.43644, 15.3613, 27.1996, 50.8681", \
                  "6.65222, 7.41412, 8.91053, 11.8893, 17.8203, 29.6619, 53.3339", \
                  "12.9575, 13.7219, 15.2187, 18.2056, 24.1462, 35.9961, 59.6722", \
                  "26.2707, 27.5182, 29.3017, 32.2804, 38.224, 50.0817, 73.7646", \
                  "51.7003, 54.5511, 58.5759, 63.649, 69.986, 81.838, 105.524", \
                  "98.5556, 104.86, 113.771, 125.003, 138.048, 152.49, 176.145");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("2.83288, 3.88821, 6.00664, 10.2404, 18.7081, 35.64, 69.5021", \
                  "2.83091, 3.88726, 6.00579, 10.2391, 18.708, 35.6388, 69.5051", \
                  "2.83098, 3.88907, 6.00585, 10.2392, 18.7074, 35.6405, 69.5049", \
                  "3.11444, 3.99396, 6.00754, 10.2388, 18.708, 35.6395, 69.5047", \
                  "5.93567, 6.20654, 7.28163, 10.5744, 18.708, 35.6391, 69.505", \
                  "13.7553, 14.1779, 14.6663, 15.5768, 20.6001, 35.6665, 69.5038", \
                  "31.0533, 31.9271, 32.8844, 33.963, 34.8212, 42.2757, 70.0769");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.000944499, 0.0011253, 0.0014863, 0.0022065, 0.00364507, 0.00652133, 0.0122713", \
                  "0.000940817, 0.00112257, 0.00148458, 0.00220562, 0.00364474, 0.0065213, 0.0122715", \
                  "0.000934355, 0.00111713, 0.00148047, 0.00220302, 0.00364334, 0.00652104, 0.0122708", \
                  "0.000926429, 0.00110909, 0.00147291, 0.00219695, 0.00363904, 0.00651753, 0.0122687", \
                  "0.00092089, 0.00110283, 0.00146569, 0.00218876, 0.00363096, 0.00651063, 0.0122632", \
                  "0.000918602, 0.00109959, 0.00146061, 0.00218206, 0.00362362, 0.00650349, 0.0122569", \
                  "0.000924687, 0.00110382, 0.00146301, 0.00218084, 0.00362077, 0.00649792, 0.0122511");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("-0.000198208, -0.000376652, -0.000735065, -0.0014539, -0.00289324, -0.00577294, -0.0115329", \
                  "-0.000206105, -0.00038286, -0.000739465, -0.00145681, -0.00289513, -0.00577425, -0.0115339", \
                  "-0.000218187, -0.000392805, -0.000746705, -0.00146143, -0.0028978, -0.0057757, -0.0115347", \
                  "-0.000235256, -0.000408891, -0.000760355, -0.00147146, -0.00290423, -0.00577949, -0.0115369", \
                  "-0.000249425, -0.000424179, -0.000776037, -0.00148553, -0.00291479, -0.00578623, -0.0115407", \
                  "-0.000259412, -0.000435685, -0.00078953, -0.00150065, -0.00292941, -0.00579776, -0.0115484", \
                  "-0.000262079, -0.000440614, -0.000797262, -0.00151161, -0.00294344, -0.00581259, -0.0115608");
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

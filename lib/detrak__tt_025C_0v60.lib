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
      value : 0.153558;
    }
    leakage_power () {
      when : "A";
      value : 6.94225;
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
      capacitance : 0.0021745;
      rise_capacitance : 0.00217493;
      fall_capacitance : 0.00217406;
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
          values ("5.02827, 6.44806, 9.25827, 14.8506, 26.0149, 48.322, 92.9266", \
                  "5.98544, 7.39862, 10.2163, 15.8111, 26.9769, 49.2847, 93.8907", \
                  "8.22102, 9.63801, 12.4518, 18.051, 29.2216, 51.5328, 96.1399", \
                  "14.012, 15.4179, 18.2192, 23.8196, 34.9933, 57.3087, 101.92", \
                  "26.2184, 28.1682, 31.074, 36.654, 47.8215, 70.1413, 114.756", \
                  "46.6172, 51.2057, 57.6036, 65.4995, 76.7294, 99.0542, 143.68", \
                  "76.0093, 86.28, 100.711, 118.78, 139.36, 163.312, 207.975");
        }
        rise_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("6.01977, 8.28425, 12.8297, 21.9114, 40.0604, 76.3611, 148.935", \
                  "6.01895, 8.28641, 12.8301, 21.9103, 40.0595, 76.3613, 148.934", \
                  "6.02005, 8.28467, 12.8308, 21.9126, 40.0604, 76.3609, 148.935", \
                  "6.34449, 8.37084, 12.8334, 21.9133, 40.0585, 76.3612, 148.935", \
                  "10.5141, 11.4606, 14.4119, 22.1756, 40.0606, 76.3613, 148.932", \
                  "24.6423, 25.1436, 25.6452, 29.0359, 42.1358, 76.3605, 148.934", \
                  "55.3598, 56.7281, 58.3049, 59.4983, 62.4265, 84.3426, 149.115");
        }
        cell_fall ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("3.18988, 3.9365, 5.42334, 8.38992, 14.3116, 26.148, 49.816", \
                  "4.22565, 4.98019, 6.46865, 9.43966, 15.3645, 27.2028, 50.8711", \
                  "6.65836, 7.41445, 8.91318, 11.8921, 17.8232, 29.6655, 53.3364", \
                  "12.9611, 13.7247, 15.2214, 18.2085, 24.1495, 35.9987, 59.6755", \
                  "26.2764, 27.5371, 29.3062, 32.2851, 38.2291, 50.0867, 73.7696", \
                  "51.7482, 54.5573, 58.5858, 63.6559, 69.9914, 81.8436, 105.531", \
                  "98.6132, 104.927, 113.801, 125.023, 138.06, 152.497, 176.153");
        }
        fall_transition ("delay_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("2.83332, 3.88947, 6.00644, 10.2401, 18.7088, 35.64, 69.5055", \
                  "2.83194, 3.88971, 6.00617, 10.2396, 18.7087, 35.6389, 69.5054", \
                  "2.83355, 3.88844, 6.0069, 10.2398, 18.7083, 35.6411, 69.5031", \
                  "3.10898, 3.99842, 6.00829, 10.2387, 18.7086, 35.6406, 69.5052", \
                  "5.93132, 6.19882, 7.28199, 10.5587, 18.7076, 35.641, 69.5024", \
                  "13.7562, 14.1157, 14.6274, 15.5578, 20.5952, 35.6677, 69.5023", \
                  "31.0019, 31.8672, 32.8549, 33.869, 34.8014, 42.2668, 70.075");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.000957415, 0.00113835, 0.00149923, 0.00221979, 0.00365858, 0.00653487, 0.0122876", \
                  "0.000954027, 0.00113597, 0.00149783, 0.00221899, 0.00365842, 0.00653522, 0.012288", \
                  "0.000947624, 0.00113045, 0.0014937, 0.00221648, 0.00365692, 0.00653424, 0.0122875", \
                  "0.000939691, 0.00112241, 0.00148625, 0.00221021, 0.00365238, 0.00653121, 0.0122853", \
                  "0.000933892, 0.00111591, 0.00147865, 0.00220207, 0.00364478, 0.00652473, 0.0122796", \
                  "0.000931476, 0.00111255, 0.00147361, 0.00219505, 0.00363735, 0.00651713, 0.0122735", \
                  "0.000937575, 0.00111701, 0.00147599, 0.002194, 0.00363356, 0.00651155, 0.012268");
        }
        fall_power ("energy_7x7") {
          index_1 ("1, 2.5, 6, 15, 35, 80, 180");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("-0.000210299, -0.0003888, -0.000747225, -0.00146609, -0.00290543, -0.00578514, -0.0115452", \
                  "-0.000218272, -0.000395032, -0.00075168, -0.00146905, -0.00290739, -0.00578651, -0.0115462", \
                  "-0.00023057, -0.000405202, -0.000759106, -0.00147383, -0.00291019, -0.0057881, -0.0115471", \
                  "-0.000247469, -0.000421047, -0.000772516, -0.00148362, -0.00291641, -0.00579165, -0.011549", \
                  "-0.00026174, -0.000436487, -0.000788368, -0.00149788, -0.00292715, -0.0057986, -0.0115531", \
                  "-0.000271773, -0.000448056, -0.000801898, -0.00151302, -0.00294178, -0.00581014, -0.0115608", \
                  "-0.000274475, -0.000452998, -0.00080966, -0.00152401, -0.00295585, -0.00582499, -0.0115732");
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
}

library ("detrak__ss_n40C_0v60") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.6;
  operating_conditions ("ss_n40C_0v60") {
    process : 1;
    temperature : -40;
    voltage : 0.6;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "ss_n40C_0v60";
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
  default_max_transition : 15000;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_fanout_load : 1;
  lu_table_template ("delay_7x7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }
  power_lut_template ("energy_7x7") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }

  cell ("detrak__inv_1") {
    area : 5.6304;
    cell_leakage_power : 0.000476182;
    leakage_power () {
      when : "!A";
      value : 0.000393435;
    }
    leakage_power () {
      when : "A";
      value : 0.000558928;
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
      capacitance : 0.00201467;
      rise_capacitance : 0.00201495;
      fall_capacitance : 0.00201438;
      max_transition : 15000;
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
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("432.541, 555.928, 801.272, 1290.72, 2268.6, 4223.28, 8132.24", \
                  "512.584, 635.836, 881.605, 1371.53, 2349.7, 4304.51, 8213.57", \
                  "714.27, 837.994, 1083.74, 1574.16, 2552.73, 4507.91, 8417.18", \
                  "1189.31, 1312.68, 1557.92, 2047.97, 3026.81, 4982.44, 8892.07", \
                  "2402.75, 2536.27, 2780.47, 3269.26, 4247.38, 6203, 10113", \
                  "4696.06, 5000.73, 5433.53, 5988.99, 6965.06, 8919.47, 12829.1", \
                  "8371.07, 9006.5, 9913.88, 11065.1, 12405.4, 14359.5, 18267.9");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("527.002, 720.629, 1109.99, 1886.83, 3439.71, 6546.17, 12757.6", \
                  "527.022, 720.691, 1109.92, 1886.63, 3439.58, 6546.11, 12757.5", \
                  "526.855, 720.967, 1109.86, 1886.85, 3439.81, 6546.16, 12757.6", \
                  "531.33, 721.192, 1109.8, 1887.06, 3439.91, 6546.2, 12757.6", \
                  "743.925, 861.368, 1164.32, 1888.01, 3439.88, 6546.19, 12757.6", \
                  "1638.98, 1686.44, 1776.84, 2213.05, 3494.51, 6546.15, 12757.4", \
                  "3456.68, 3555.38, 3674.55, 3800.12, 4415.39, 6768.76, 12758.7");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("139.014, 164.197, 214.08, 313.948, 513.449, 912.283, 1709.88", \
                  "228.143, 253.306, 303.206, 403.16, 602.69, 1001.55, 1799.15", \
                  "451.247, 476.201, 526.266, 626.264, 825.842, 1224.73, 2022.35", \
                  "967.263, 997.091, 1047.22, 1147.06, 1346.59, 1745.48, 2543.1", \
                  "2174.41, 2249.09, 2354.36, 2487.5, 2687.2, 3086.04, 3883.63", \
                  "4553.71, 4729.21, 4974.15, 5283.07, 5640.77, 6066.31, 6863.7", \
                  "8760.84, 9139.88, 9666, 10326.9, 11088.9, 11918, 12824.8");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("103.383, 141.616, 218.04, 370.844, 676.277, 1286.99, 2508.4", \
                  "103.697, 141.564, 218.079, 370.818, 676.256, 1286.96, 2508.39", \
                  "105.541, 141.754, 218.051, 370.805, 676.262, 1286.98, 2508.43", \
                  "155.385, 176.657, 232.811, 371.788, 676.265, 1286.95, 2508.43", \
                  "384.231, 396.22, 410.117, 474.857, 702.579, 1287.03, 2508.4", \
                  "909.274, 933.245, 959.368, 987.343, 1040.16, 1411.55, 2509.68", \
                  "1981.71, 2023.55, 2068.31, 2117.46, 2151.27, 2206.51, 2851.5");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.000913247, 0.00109423, 0.00145538, 0.00217586, 0.00361416, 0.00649205, 0.0122502", \
                  "0.000910493, 0.00109193, 0.00145394, 0.00217528, 0.00361401, 0.00649235, 0.0122505", \
                  "0.00090537, 0.00108731, 0.00145004, 0.00217232, 0.00361216, 0.00649107, 0.0122498", \
                  "0.000900196, 0.00108184, 0.0014444, 0.00216709, 0.00360789, 0.00648785, 0.0122474", \
                  "0.000895204, 0.00107637, 0.00143815, 0.00215984, 0.00360035, 0.00648095, 0.0122413", \
                  "0.000890377, 0.00107097, 0.00143186, 0.00215248, 0.00359183, 0.00647199, 0.0122323", \
                  "0.00088439, 0.00106492, 0.00142613, 0.00214594, 0.00358476, 0.00646245, 0.0122228");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("-0.000193327, -0.00037242, -0.000731506, -0.00145088, -0.00289058, -0.0057705, -0.0115307", \
                  "-0.000197203, -0.000375552, -0.000733874, -0.00145261, -0.00289188, -0.00577156, -0.0115316", \
                  "-0.000203002, -0.000380415, -0.000737548, -0.00145512, -0.00289348, -0.00577261, -0.0115323", \
                  "-0.000209959, -0.000387138, -0.000743404, -0.00145955, -0.00289644, -0.00577446, -0.0115335", \
                  "-0.000217679, -0.000395271, -0.000751616, -0.00146683, -0.00290204, -0.00577829, -0.011536", \
                  "-0.000225169, -0.000403152, -0.00075998, -0.00147571, -0.00291054, -0.00578534, -0.0115413", \
                  "-0.000232332, -0.000410707, -0.000768099, -0.00148457, -0.00292024, -0.0057952, -0.0115501");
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

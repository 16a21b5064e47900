/* written by python -m detrak.characterise from build/extracted */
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
    cell_leakage_power : 0.000111593;
    leakage_power () {
      when : "!A";
      value : 0.0000266596;
    }
    leakage_power () {
      when : "A";
      value : 0.000196526;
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
      capacitance : 0.00203505;
      rise_capacitance : 0.00203521;
      fall_capacitance : 0.00203489;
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
          values ("434.027, 556.876, 803.058, 1292.55, 2270.54, 4225.45, 8133.98", \
                  "513.424, 637.702, 883.404, 1373.23, 2351.64, 4306.77, 8215.98", \
                  "716.04, 839.095, 1085.72, 1575.99, 2554.79, 4510.26, 8419.57", \
                  "1190.6, 1314.17, 1559.69, 2049.82, 3029.03, 4984.97, 8895.1", \
                  "2404.53, 2538.23, 2782.45, 3271.5, 4249.89, 6205.89, 10115.9", \
                  "4701.32, 5006.99, 5437.28, 5992.12, 6968.4, 8923.24, 12832.8", \
                  "8385.49, 9021.66, 9924.27, 11072.9, 12410.4, 14365, 18273.2");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("524.196, 718.793, 1107.94, 1884.92, 3438.57, 6544.22, 12755.4", \
                  "525.585, 718.857, 1107.76, 1885.25, 3437.82, 6543.24, 12756.8", \
                  "524.257, 718.691, 1108.06, 1884.74, 3438.42, 6544.61, 12756.3", \
                  "529.853, 719.037, 1107.67, 1885.14, 3438.1, 6543.99, 12754.3", \
                  "739.184, 856.918, 1161.44, 1886, 3438.38, 6543.5, 12756.9", \
                  "1623.97, 1674.12, 1769.07, 2207.82, 3491.32, 6544.45, 12754.9", \
                  "3414.13, 3523.5, 3649.37, 3783.66, 4403.92, 6762.94, 12756");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("139.434, 164.38, 214.415, 314.329, 513.863, 912.729, 1710.35", \
                  "228.407, 253.642, 303.579, 403.517, 603.077, 1001.96, 1799.58", \
                  "451.52, 476.583, 526.606, 626.62, 826.216, 1225.12, 2022.79", \
                  "967.614, 997.463, 1047.54, 1147.42, 1346.97, 1745.88, 2543.56", \
                  "2175.71, 2249.41, 2354.91, 2487.9, 2687.61, 3086.49, 3884.19", \
                  "4556.58, 4730.53, 4975.89, 5284.29, 5641.56, 6066.97, 6864.44", \
                  "8769.37, 9146.44, 9671.32, 10330.6, 11091.2, 11919.4, 12825.9");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("103.372, 141.254, 217.705, 370.454, 675.899, 1286.64, 2508.09", \
                  "103.282, 141.236, 217.714, 370.487, 675.916, 1286.65, 2507.99", \
                  "105.154, 141.393, 217.703, 370.451, 675.936, 1286.65, 2508", \
                  "154.714, 175.633, 232.489, 371.675, 675.933, 1286.63, 2508.06", \
                  "380.751, 393.45, 408.126, 472.874, 701.945, 1286.59, 2508.06", \
                  "901.264, 926.981, 954.388, 983.952, 1038, 1410.37, 2509.29", \
                  "1960.44, 2006.67, 2056.24, 2108.31, 2145.06, 2202.87, 2849.69");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.000920262, 0.00110143, 0.00146283, 0.00218318, 0.00362216, 0.00649873, 0.0122605", \
                  "0.000917149, 0.00109879, 0.00146093, 0.002182, 0.00362224, 0.00649982, 0.0122624", \
                  "0.000912046, 0.00109421, 0.001457, 0.00217954, 0.00362069, 0.00649798, 0.0122612", \
                  "0.000907095, 0.00108884, 0.00145151, 0.00217481, 0.00361661, 0.00649571, 0.0122574", \
                  "0.000902702, 0.0010839, 0.00144562, 0.00216783, 0.00361076, 0.00648977, 0.012255", \
                  "0.000898874, 0.0010797, 0.00144091, 0.00216214, 0.00360297, 0.00648095, 0.0122453", \
                  "0.000894757, 0.00107591, 0.00143791, 0.00215761, 0.00359796, 0.00647668, 0.0122414");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("-0.000198177, -0.000377174, -0.000736201, -0.00145552, -0.00289513, -0.0057749, -0.0115348", \
                  "-0.000202074, -0.000380362, -0.000738574, -0.00145722, -0.00289637, -0.00577588, -0.0115356", \
                  "-0.000208047, -0.000385345, -0.000742298, -0.00145969, -0.00289791, -0.00577681, -0.0115362", \
                  "-0.000214976, -0.000391984, -0.000747983, -0.00146384, -0.0029005, -0.00577823, -0.0115369", \
                  "-0.000222651, -0.000399965, -0.000755988, -0.00147085, -0.00290566, -0.00578149, -0.0115387", \
                  "-0.000229211, -0.000406876, -0.00076326, -0.00147847, -0.00291273, -0.00578692, -0.0115423", \
                  "-0.000234546, -0.000412471, -0.000769214, -0.00148489, -0.00291966, -0.00579367, -0.0115476");
        }
      }
    }
  }

  cell ("detrak__ha_1") {
    area : 24.3984;
    cell_leakage_power : 0.000936006;
    leakage_power () {
      when : "!A&!B";
      value : 0.00087329;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.000722912;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.000888678;
    }
    leakage_power () {
      when : "A&B";
      value : 0.00125914;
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
      capacitance : 0.00709568;
      rise_capacitance : 0.00709211;
      fall_capacitance : 0.00709926;
      max_transition : 15000;
    }
    pin ("B") {
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.0023666;
      rise_capacitance : 0.00236864;
      fall_capacitance : 0.00236457;
      max_transition : 15000;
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
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("2446.63, 2572.78, 2819.69, 3311.72, 4292.31, 6246.32, 10153.6", \
                  "2710.68, 2836.03, 3082.07, 3573.17, 4553.51, 6508.58, 10417.4", \
                  "2969.72, 3094.44, 3340.86, 3831.8, 4811.96, 6767.03, 10676.3", \
                  "3370.55, 3495.54, 3742.53, 4234.09, 5214.32, 7168.9, 11077.6", \
                  "4188.21, 4314.29, 4561.07, 5050.77, 6029.93, 7983.6, 11891.3", \
                  "6213.38, 6340.63, 6588.09, 7076.86, 8054.9, 10008.7, 13915.3", \
                  "11093.2, 11223.9, 11473.7, 11962.7, 12937.9, 14887.9, 18791.9");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("606.202, 788.069, 1165.16, 1934.35, 3481.72, 6582.86, 12791", \
                  "604.059, 786.653, 1164.23, 1933.55, 3481.17, 6582.49, 12792.7", \
                  "603.926, 786.634, 1164.26, 1933.56, 3481.15, 6582.55, 12792.4", \
                  "606.231, 787.731, 1164.93, 1934.14, 3481.58, 6582.78, 12793.2", \
                  "614.539, 793.454, 1168.57, 1936.54, 3483.07, 6583.86, 12793", \
                  "631.149, 806.027, 1177.3, 1941.71, 3486.7, 6586.03, 12793.5", \
                  "684.861, 852.05, 1210.55, 1960.39, 3495.2, 6588.34, 12794");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("1564.34, 1606.85, 1676.84, 1793.62, 2003.63, 2407.84, 3207.07", \
                  "1644.6, 1687.07, 1757.08, 1873.93, 2083.97, 2488.18, 3287.37", \
                  "1845.67, 1888.13, 1958.17, 2075.12, 2285.28, 2689.55, 3488.75", \
                  "2318.33, 2360.82, 2430.9, 2547.97, 2758.29, 3162.74, 3962.06", \
                  "3540.97, 3583.63, 3653.97, 3771.21, 3981.71, 4386.38, 5185.91", \
                  "6264.62, 6307.61, 6378.2, 6495.69, 6706.35, 7111.17, 7910.92", \
                  "11414.7, 11479.2, 11576.5, 11718.5, 11943.6, 12350.3, 13143.3");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("274.88, 305.737, 368.268, 500.858, 785.312, 1381.8, 2598.23", \
                  "274.443, 305.683, 368.02, 500.636, 785.347, 1381.82, 2598.2", \
                  "274.852, 305.879, 368.076, 500.773, 785.366, 1381.82, 2598.25", \
                  "275.478, 306.427, 368.579, 501.033, 785.429, 1381.81, 2598.24", \
                  "276.55, 307.17, 369.548, 501.404, 785.475, 1381.83, 2598.24", \
                  "278.832, 309.091, 370.462, 501.988, 785.702, 1381.83, 2598.26", \
                  "448.777, 471.026, 513.992, 616.415, 858.501, 1413, 2606.37");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("4789.54, 4914.61, 5161.65, 5652.86, 6631.57, 8586.5, 12496.2", \
                  "4877.58, 5002.67, 5249.87, 5741.09, 6719.74, 8674.67, 12584.4", \
                  "5097.53, 5222.61, 5469.77, 5960.97, 6939.64, 8894.58, 12804.3", \
                  "5612.68, 5737.76, 5984.92, 6476.12, 7454.79, 9409.74, 13319.5", \
                  "6947.54, 7072.6, 7319.73, 7810.92, 8789.59, 10744.5, 14654.3", \
                  "9842.81, 9967.88, 10215, 10706.2, 11684.9, 13639.8, 17549.6", \
                  "15169.1, 15294.2, 15541.4, 16032.6, 17011.2, 18966.1, 22875.9");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("596.232, 780.713, 1160.44, 1930.62, 3478.91, 6581.06, 12791.6", \
                  "596.212, 780.67, 1160.47, 1930.63, 3478.9, 6581.06, 12791.1", \
                  "596.192, 780.692, 1160.48, 1930.66, 3478.9, 6581.06, 12791.2", \
                  "596.191, 780.687, 1160.47, 1930.66, 3478.9, 6581.06, 12791.1", \
                  "596.184, 780.684, 1160.48, 1930.66, 3478.9, 6581.06, 12791.3", \
                  "596.199, 780.69, 1160.48, 1930.65, 3478.9, 6581.06, 12791.2", \
                  "596.204, 780.693, 1160.48, 1930.65, 3478.91, 6581.06, 12791.1");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("4685.99, 4727.34, 4795.9, 4911.47, 5120.47, 5524.22, 6325.47", \
                  "4766.13, 4807.48, 4876.07, 4991.64, 5200.63, 5604.38, 6405.62", \
                  "4968.03, 5009.33, 5077.89, 5193.46, 5402.47, 5806.21, 6607.47", \
                  "5440.43, 5481.72, 5550.29, 5665.85, 5874.87, 6278.61, 7079.87", \
                  "6660.72, 6702.06, 6770.61, 6886.19, 7095.19, 7498.93, 8300.18", \
                  "9380.6, 9421.9, 9490.46, 9606.02, 9815.03, 10218.8, 11020", \
                  "14801.1, 14842.4, 14911, 15026.6, 15235.6, 15639.3, 16440.6");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("283.019, 313.667, 375.14, 506.18, 789.541, 1387.38, 2606.01", \
                  "283.104, 313.639, 375.203, 506.169, 789.505, 1387.41, 2605.93", \
                  "282.896, 313.592, 374.964, 506.132, 789.581, 1387.4, 2605.92", \
                  "282.897, 313.591, 374.965, 506.132, 789.586, 1387.41, 2605.92", \
                  "283.007, 313.678, 375.113, 506.174, 789.558, 1387.4, 2605.92", \
                  "282.895, 313.591, 374.964, 506.132, 789.587, 1387.41, 2605.92", \
                  "283.062, 313.611, 375.221, 506.145, 789.484, 1387.41, 2605.99");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00126792, 0.0012711, 0.00127644, 0.00128253, 0.00128924, 0.0012912, 0.00129335", \
                  "0.00129611, 0.00129867, 0.00130283, 0.00130782, 0.00131452, 0.00131746, 0.00132175", \
                  "0.00130942, 0.00131194, 0.00131597, 0.00132077, 0.00132718, 0.00132944, 0.00133468", \
                  "0.00131926, 0.00132221, 0.001327, 0.00133229, 0.00133842, 0.00134082, 0.00134582", \
                  "0.00133207, 0.00133473, 0.00133914, 0.00134333, 0.00134764, 0.00134946, 0.00135395", \
                  "0.00134059, 0.00134294, 0.00134619, 0.00135034, 0.00135388, 0.00135496, 0.00136024", \
                  "0.00134794, 0.00135023, 0.00135315, 0.00135705, 0.00136028, 0.0013613, 0.00136524");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00256651, 0.00256903, 0.00257177, 0.00257544, 0.00257579, 0.00257788, 0.00258073", \
                  "0.00257658, 0.00257914, 0.00258203, 0.00258584, 0.00258607, 0.00258869, 0.00259184", \
                  "0.00258988, 0.00259229, 0.00259511, 0.00259923, 0.00259974, 0.00260237, 0.00260515", \
                  "0.00260251, 0.00260464, 0.00260724, 0.00261142, 0.00261279, 0.00261572, 0.00261883", \
                  "0.00262087, 0.00262285, 0.00262537, 0.00262965, 0.00263141, 0.00263509, 0.00263912", \
                  "0.00264235, 0.00264427, 0.00264676, 0.00265077, 0.00265275, 0.00265661, 0.00266114", \
                  "0.00266068, 0.00266275, 0.00266493, 0.00266915, 0.00267099, 0.00267527, 0.00268069");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00239114, 0.00239403, 0.00239767, 0.00240285, 0.00240955, 0.00241101, 0.00241219", \
                  "0.00238913, 0.002392, 0.00239566, 0.00240087, 0.00240753, 0.00240934, 0.00240904", \
                  "0.00238374, 0.00238661, 0.00239028, 0.00239549, 0.00240214, 0.00240389, 0.00240349", \
                  "0.00237469, 0.00237754, 0.0023812, 0.0023864, 0.00239299, 0.00239464, 0.00239427", \
                  "0.00236368, 0.00236649, 0.00237009, 0.00237524, 0.00238187, 0.00238376, 0.0023835", \
                  "0.00235185, 0.00235468, 0.00235827, 0.00236339, 0.00237011, 0.00237267, 0.00237321", \
                  "0.00234049, 0.0023433, 0.00234682, 0.00235175, 0.00235829, 0.00236126, 0.00236288");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.0029204, 0.00292327, 0.00292696, 0.00293193, 0.00293622, 0.00293653, 0.00293782", \
                  "0.00292029, 0.00292317, 0.00292686, 0.00293186, 0.00293612, 0.00293711, 0.00293822", \
                  "0.00291834, 0.00292124, 0.00292493, 0.00292989, 0.00293417, 0.00293505, 0.00293655", \
                  "0.00291266, 0.00291557, 0.00291926, 0.00292422, 0.00292848, 0.00292936, 0.00293079", \
                  "0.00290206, 0.00290495, 0.00290865, 0.00291361, 0.00291788, 0.00291873, 0.00292009", \
                  "0.00288869, 0.0028916, 0.00289528, 0.00290023, 0.00290447, 0.0029053, 0.00290656", \
                  "0.00287351, 0.00287633, 0.00287996, 0.00288485, 0.00288896, 0.00288864, 0.00289232");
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
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("1474.72, 1599.82, 1845.65, 2336.72, 3316.09, 5270.92, 9179.44", \
                  "1612.73, 1737.56, 1982.97, 2474.08, 3453.66, 5409.33, 9318.76", \
                  "1849.98, 1973.6, 2220, 2710.44, 3689.87, 5645.8, 9556.11", \
                  "2305.88, 2428.95, 2675.41, 3165.56, 4144.84, 6100.97, 10011.7", \
                  "3431.65, 3556.39, 3801.64, 4291.86, 5271.21, 7227.49, 11138.3", \
                  "6043.47, 6166.84, 6412.21, 6902.65, 7882, 9838.29, 13749.5", \
                  "11104.8, 11232.1, 11478.4, 11965.5, 12941.1, 14893.7, 18801.9");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("591.996, 780.385, 1165.46, 1940.31, 3493.69, 6599.23, 12811.8", \
                  "592.069, 780.23, 1165.35, 1940.45, 3493.75, 6599.25, 12811.7", \
                  "591.367, 780.574, 1165.59, 1940.32, 3493.46, 6599.25, 12811.7", \
                  "592.142, 780.827, 1165.69, 1940.35, 3493.47, 6599.26, 12811.7", \
                  "593.641, 781.536, 1165.96, 1940.39, 3493.53, 6598.7, 12811", \
                  "595.752, 782.566, 1166.14, 1940.66, 3493.55, 6599.29, 12811.7", \
                  "671.903, 838.521, 1199.65, 1955.49, 3498.41, 6599.84, 12811.6");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("2816.4, 2887.92, 3000.76, 3172.37, 3439.65, 3886.68, 4707.96", \
                  "2819.28, 2890.78, 3003.58, 3175.17, 3442.46, 3889.49, 4710.78", \
                  "2929.36, 3000.74, 3113.23, 3284.73, 3552, 3999.09, 4820.4", \
                  "3324.92, 3396.04, 3508.37, 3679.68, 3946.92, 4394.1, 5215.52", \
                  "4416.36, 4487.19, 4599.31, 4770.42, 5037.63, 5484.92, 6306.52", \
                  "6913.85, 6983.57, 7094.54, 7264.76, 7531.42, 7978.5, 8800.19", \
                  "11935.1, 12012.2, 12131.3, 12309.2, 12582, 13031.3, 13852.7");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("471.827, 509.883, 581.861, 716.828, 986.126, 1544.35, 2718.36", \
                  "471.435, 509.806, 581.651, 716.893, 986.056, 1544.29, 2718.39", \
                  "469.292, 509, 580.018, 716.702, 985.46, 1544.2, 2718.36", \
                  "469.243, 507.68, 580.536, 716.025, 985.749, 1544.14, 2718.28", \
                  "467.42, 506.63, 579.813, 715.868, 985.529, 1543.97, 2718.23", \
                  "457.93, 498.955, 573.923, 712.161, 983.365, 1543.01, 2717.92", \
                  "524.444, 558.68, 624.225, 750.421, 1007.84, 1555.97, 2721.66");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("2754.59, 2878.03, 3123.77, 3614.03, 4593.27, 6550.07, 10462", \
                  "2833.77, 2957.18, 3202.95, 3693.2, 4672.29, 6628.87, 10540.4", \
                  "3033.89, 3157.33, 3403.1, 3893.39, 4872.49, 6828.83, 10740.2", \
                  "3506.24, 3629.64, 3875.44, 4365.75, 5344.9, 7301.25, 11212.6", \
                  "4730.05, 4853.46, 5099.26, 5589.53, 6568.57, 8524.79, 12436.1", \
                  "7456.67, 7580.07, 7825.78, 8315.77, 9294.52, 11250.5, 15161.8", \
                  "12785.6, 12908.9, 13154.4, 13644, 14622.4, 16578, 20488.5");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("593.51, 783.795, 1168.8, 1943.6, 3495.76, 6602.23, 12813.4", \
                  "593.519, 783.778, 1168.8, 1943.65, 3495.79, 6602.24, 12811.2", \
                  "593.51, 783.796, 1168.8, 1943.65, 3495.77, 6602.33, 12811.7", \
                  "593.513, 783.767, 1168.87, 1943.64, 3495.77, 6602.34, 12811.9", \
                  "593.509, 783.764, 1168.87, 1943.65, 3495.77, 6602.35, 12811.9", \
                  "593.529, 783.854, 1168.67, 1943.76, 3495.81, 6602.35, 12812.6", \
                  "594.366, 784.264, 1168.91, 1943.85, 3495.77, 6601.96, 12811.1");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("3732.89, 3807.28, 3924.79, 4102.71, 4375.91, 4826.87, 5649.56", \
                  "3899.63, 3973.97, 4091.76, 4269.78, 4542.96, 4993.9, 5816.58", \
                  "4151.91, 4226.09, 4343.9, 4521.92, 4795.1, 5246.05, 6068.76", \
                  "4635.23, 4709.62, 4827.3, 5005.28, 5278.5, 5729.48, 6552.23", \
                  "5791.86, 5866.02, 5982.96, 6160.99, 6434.47, 6885.71, 7708.63", \
                  "8428.35, 8502.64, 8619.03, 8796.33, 9070.47, 9522.34, 10345.7", \
                  "13493.8, 13567.3, 13682.8, 13859.2, 14133.1, 14584.8, 15408.2");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("477.708, 514.957, 583.75, 716.229, 980.541, 1532.59, 2701.13", \
                  "477.936, 514.914, 583.385, 716.351, 980.532, 1532.57, 2701.13", \
                  "477.673, 514.996, 583.442, 716.194, 980.439, 1532.6, 2701.16", \
                  "477.638, 514.971, 583.84, 716.657, 980.62, 1532.65, 2701.19", \
                  "478.789, 516.859, 585.355, 717.573, 980.776, 1532.87, 2701.3", \
                  "478.457, 516.056, 586.476, 717.826, 981.596, 1533.19, 2701.38", \
                  "478.858, 516.545, 587.083, 718.08, 981.874, 1533.31, 2701.49");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("1674.41, 1801.95, 2054.65, 2556.21, 3541.51, 5499.68, 9411.37", \
                  "1766.46, 1893.72, 2146.71, 2648.26, 3633.59, 5591.89, 9503.69", \
                  "1987.81, 2115.03, 2368.17, 2869.72, 3854.91, 5813.22, 9725.17", \
                  "2496.36, 2623.81, 2876.96, 3378.33, 4363.2, 6321.18, 10233.2", \
                  "3801.98, 3929.63, 4182.18, 4683.09, 5667.79, 7625.48, 11537.3", \
                  "6705.89, 6833.25, 7085.76, 7586.6, 8571.57, 10529.3, 14441.6", \
                  "12405.9, 12533.1, 12785, 13284.3, 14267.4, 16224.9, 20136.8");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("605.001, 798.805, 1188.75, 1960.88, 3506.83, 6602.57, 12813.7", \
                  "605.019, 798.742, 1188.61, 1960.71, 3506.75, 6602.53, 12813.7", \
                  "604.976, 798.732, 1188.62, 1960.71, 3506.74, 6602.53, 12813.7", \
                  "604.961, 798.8, 1188.74, 1960.87, 3506.88, 6602.58, 12813.7", \
                  "605.439, 799.046, 1189.16, 1961.67, 3507.39, 6602.19, 12813.2", \
                  "605.73, 799.36, 1189.82, 1962.17, 3507.99, 6603.05, 12813.7", \
                  "617.763, 806.431, 1191.64, 1961.1, 3506.4, 6601.76, 12813.2");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("4933.29, 5005.45, 5119.01, 5291.37, 5559.33, 6006.94, 6828.72", \
                  "5013.06, 5085.22, 5198.8, 5371.17, 5639.13, 6086.75, 6908.52", \
                  "5213.84, 5286, 5399.57, 5571.95, 5839.94, 6287.58, 7109.35", \
                  "5686.45, 5758.6, 5872.14, 6044.5, 6312.51, 6760.2, 7582.02", \
                  "6900.61, 6972.73, 7086.22, 7258.51, 7526.51, 7974.27, 8796.21", \
                  "9592.96, 9664.96, 9778.36, 9950.53, 10218.5, 10666.4, 11488.4", \
                  "14985.8, 15057.8, 15171.2, 15343.6, 15611.7, 16059.7, 16881.9");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("476.134, 513.823, 583.649, 717.709, 985.768, 1543.96, 2718.19", \
                  "476.135, 513.822, 583.646, 717.695, 985.751, 1543.95, 2718.18", \
                  "476.17, 513.826, 583.665, 717.688, 985.755, 1543.95, 2718.19", \
                  "476.128, 513.843, 583.697, 717.781, 985.791, 1543.96, 2718.18", \
                  "476.184, 513.887, 583.85, 717.947, 985.979, 1544.03, 2718.2", \
                  "476.6, 513.786, 584.165, 717.991, 986.333, 1544.18, 2718.24", \
                  "477.379, 515.421, 584.79, 719.311, 986.526, 1544.41, 2718.29");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("3957.77, 4082.94, 4331.95, 4825.89, 5805, 7761.7, 11672.9", \
                  "4038.53, 4163.25, 4412.25, 4906.2, 5885.31, 7841.98, 11753.1", \
                  "4240.17, 4365.1, 4614.08, 5108.02, 6087.14, 8043.82, 11954.9", \
                  "4712.53, 4837.48, 5086.45, 5580.4, 6559.5, 8516.19, 12427.2", \
                  "5932.96, 6057.72, 6306.69, 6800.64, 7779.75, 9736.41, 13647.4", \
                  "8652.6, 8777.56, 9026.53, 9520.46, 10499.5, 12456.2, 16367.1", \
                  "14072, 14196.7, 14445.7, 14939.5, 15918.5, 17875, 21786");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("601.866, 792.945, 1176.81, 1949.11, 3496.95, 6598.43, 12811.9", \
                  "601.789, 792.887, 1176.76, 1949.05, 3497.01, 6598.8, 12811.2", \
                  "601.799, 792.897, 1176.78, 1949.03, 3497, 6598.7, 12810.9", \
                  "601.806, 792.902, 1176.78, 1949.04, 3497, 6598.7, 12810.9", \
                  "601.757, 792.877, 1176.78, 1948.97, 3497, 6598.71, 12810.9", \
                  "601.811, 792.905, 1176.79, 1949.04, 3497, 6598.71, 12810.9", \
                  "601.852, 792.93, 1176.8, 1949.1, 3497.03, 6598.39, 12810.8");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("5522.52, 5597.68, 5715.58, 5893.69, 6166.87, 6617.35, 7439.1", \
                  "5610.56, 5685.65, 5803.63, 5981.72, 6254.9, 6705.37, 7527.13", \
                  "5830.54, 5905.65, 6023.65, 6201.73, 6474.9, 6925.37, 7747.12", \
                  "6345.69, 6420.8, 6538.8, 6716.87, 6990.02, 7440.47, 8262.21", \
                  "7680.31, 7755.41, 7873.4, 8051.47, 8324.63, 8775.12, 9596.91", \
                  "10576, 10651.1, 10769.1, 10947.1, 11220.3, 11671, 12493", \
                  "15902.6, 15977.6, 16095.6, 16273.6, 16546.8, 16997.6, 17819.8");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("479.564, 515.969, 585.383, 717.31, 981.003, 1532.88, 2701.28", \
                  "479.461, 516.04, 585.452, 717.314, 981.196, 1532.91, 2701.29", \
                  "479.251, 516.042, 585.456, 717.369, 981.182, 1532.93, 2701.29", \
                  "479.295, 516.041, 585.456, 717.366, 981.198, 1532.94, 2701.3", \
                  "479.252, 516.043, 585.459, 717.378, 981.195, 1532.93, 2701.29", \
                  "479.315, 516.044, 585.466, 717.389, 981.245, 1532.87, 2701.25", \
                  "479.336, 516.085, 585.534, 717.496, 981.336, 1532.88, 2701.23");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00192473, 0.00201757, 0.00220111, 0.0025653, 0.00328667, 0.0047265, 0.00760707", \
                  "0.00192454, 0.00201734, 0.00220085, 0.00256505, 0.0032866, 0.00472751, 0.00760909", \
                  "0.00192382, 0.0020164, 0.00219956, 0.00256359, 0.00328518, 0.0047264, 0.00760865", \
                  "0.00191871, 0.0020109, 0.00219365, 0.00255748, 0.0032794, 0.0047209, 0.00760375", \
                  "0.00191221, 0.00200423, 0.00218684, 0.00255068, 0.00327265, 0.00471551, 0.0075986", \
                  "0.00190747, 0.00199937, 0.00218188, 0.00254554, 0.00326777, 0.00470992, 0.00759376", \
                  "0.00190376, 0.00199587, 0.0021781, 0.00254209, 0.00326411, 0.00470736, 0.00759037");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00222428, 0.00213765, 0.00196284, 0.00160869, 0.000893914, -0.000544718, -0.00342405", \
                  "0.00223522, 0.0021483, 0.00197292, 0.00161817, 0.000903386, -0.000534721, -0.00341301", \
                  "0.00223441, 0.00214743, 0.00197186, 0.00161685, 0.000901996, -0.000536203, -0.0034139", \
                  "0.00222973, 0.00214273, 0.00196718, 0.00161208, 0.000897157, -0.000540446, -0.00341774", \
                  "0.00222492, 0.00213746, 0.00196138, 0.00160553, 0.000889821, -0.000547413, -0.00342402", \
                  "0.00221819, 0.00213053, 0.00195386, 0.00159805, 0.000882183, -0.000554942, -0.00343033", \
                  "0.00221075, 0.00212304, 0.00194612, 0.00159019, 0.000874233, -0.000562701, -0.00343831");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.003198, 0.00329131, 0.00347616, 0.0038428, 0.00456873, 0.00601083, 0.0088937", \
                  "0.00319493, 0.00328826, 0.00347311, 0.00383979, 0.00456576, 0.00600839, 0.00889125", \
                  "0.00318981, 0.00328322, 0.00346814, 0.00383478, 0.00456068, 0.00600324, 0.00888643", \
                  "0.00318126, 0.00327478, 0.00345976, 0.00382618, 0.00455158, 0.00599384, 0.00887702", \
                  "0.00316944, 0.00326277, 0.00344739, 0.00381304, 0.00453767, 0.00598045, 0.00886314", \
                  "0.00315234, 0.00324532, 0.0034296, 0.0037951, 0.00451978, 0.00596174, 0.00884503", \
                  "0.00313437, 0.00322739, 0.00341142, 0.00377667, 0.00450108, 0.00594333, 0.0088273");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.0030069, 0.00292063, 0.00274623, 0.002394, 0.0016827, 0.000247636, -0.00262908", \
                  "0.00300571, 0.00291942, 0.00274504, 0.00239284, 0.00168158, 0.000246703, -0.00263078", \
                  "0.00300119, 0.0029149, 0.00274051, 0.00238831, 0.00167709, 0.000242252, -0.00263527", \
                  "0.00299349, 0.00290718, 0.00273271, 0.00238035, 0.00166904, 0.000234268, -0.00264309", \
                  "0.00298146, 0.00289506, 0.00272035, 0.00236757, 0.00165591, 0.00022129, -0.00265565", \
                  "0.00296661, 0.00288001, 0.00270485, 0.00235137, 0.00163918, 0.000204749, -0.0026714", \
                  "0.00295008, 0.00286307, 0.00268731, 0.00233317, 0.00162053, 0.000186331, -0.00268884");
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

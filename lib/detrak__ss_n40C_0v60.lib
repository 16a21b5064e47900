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
    cell_leakage_power : 0.000476182;
    leakage_power () {
      when : "!A";
      value : 0.000391354;
    }
    leakage_power () {
      when : "A";
      value : 0.00056101;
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
      capacitance : 0.00203503;
      rise_capacitance : 0.00203516;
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
          values ("433.968, 556.78, 802.946, 1292.39, 2270.35, 4225.1, 8133.88", \
                  "513.31, 637.587, 883.275, 1373.03, 2351.35, 4306.22, 8215.21", \
                  "715.879, 838.905, 1085.51, 1575.7, 2554.42, 4509.66, 8418.8", \
                  "1190.7, 1313.69, 1559.41, 2049.39, 3028.41, 4984.11, 8893.1", \
                  "2403.82, 2537.58, 2782.03, 3270.61, 4248.96, 6204.67, 10114.6", \
                  "4698.05, 5004.7, 5435.23, 5990.44, 6966.5, 8921.03, 12830.2", \
                  "8373.3, 9011.98, 9916.96, 11067.2, 12406.8, 14360.9, 18268.7");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("524.179, 718.822, 1108.07, 1884.85, 3438.6, 6544.96, 12757.2", \
                  "525.603, 718.897, 1107.82, 1885.33, 3437.77, 6543.79, 12757", \
                  "524.257, 718.717, 1108.13, 1884.95, 3438.58, 6544.97, 12757.3", \
                  "529.585, 719.072, 1107.9, 1885.11, 3437.95, 6544.18, 12756.7", \
                  "740.416, 857.61, 1161.85, 1886.12, 3437.74, 6543.7, 12756.6", \
                  "1631.02, 1679.3, 1773.61, 2209.65, 3492.15, 6544.77, 12754.9", \
                  "3442.21, 3542.99, 3668.7, 3793.24, 4410.71, 6765.22, 12756.8");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("139.423, 164.434, 214.407, 314.327, 513.838, 912.683, 1710.27", \
                  "228.466, 253.59, 303.551, 403.502, 603.053, 1001.92, 1799.51", \
                  "451.49, 476.55, 526.57, 626.578, 826.162, 1225.06, 2022.69", \
                  "967.528, 997.392, 1047.46, 1147.34, 1346.88, 1745.77, 2543.41", \
                  "2175.11, 2249.09, 2354.67, 2487.75, 2687.44, 3086.3, 3883.96", \
                  "4554.62, 4728.99, 4974.67, 5283.49, 5641.07, 6066.56, 6863.97", \
                  "8761.62, 9140.59, 9666.65, 10327.5, 11089.3, 11918.2, 12825.1");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("103.403, 141.25, 217.711, 370.445, 675.915, 1286.6, 2508.01", \
                  "103.392, 141.223, 217.731, 370.464, 675.92, 1286.64, 2508.05", \
                  "105.165, 141.397, 217.705, 370.454, 675.935, 1286.62, 2508.06", \
                  "154.858, 175.735, 232.541, 371.688, 675.94, 1286.63, 2508.1", \
                  "381.765, 394.231, 408.323, 473.405, 702.058, 1286.63, 2508.1", \
                  "905.572, 929.846, 956.357, 985.918, 1038.99, 1410.85, 2509.31", \
                  "1975.31, 2019.08, 2065.73, 2114.82, 2149.31, 2205.32, 2850.73");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.000920095, 0.00110119, 0.00146223, 0.00218266, 0.00362175, 0.00649837, 0.0122573", \
                  "0.00091688, 0.00109845, 0.00146047, 0.0021815, 0.00362093, 0.00649935, 0.0122585", \
                  "0.000911665, 0.00109373, 0.00145633, 0.00217883, 0.00361937, 0.00649719, 0.0122571", \
                  "0.000906332, 0.00108794, 0.00145037, 0.00217307, 0.00361431, 0.00649283, 0.0122548", \
                  "0.000901297, 0.00108237, 0.00144414, 0.00216606, 0.00360708, 0.00648627, 0.0122488", \
                  "0.0008961, 0.00107676, 0.00143769, 0.0021585, 0.0035987, 0.00647542, 0.0122374", \
                  "0.00088987, 0.00107059, 0.00143205, 0.00215094, 0.00359109, 0.00646805, 0.012231");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("-0.000198263, -0.000377272, -0.00073631, -0.00145567, -0.00289536, -0.00577528, -0.0115355", \
                  "-0.000202206, -0.000380477, -0.000738711, -0.00145741, -0.00289663, -0.0057763, -0.0115363", \
                  "-0.000208333, -0.000385644, -0.000742621, -0.00146006, -0.00289834, -0.00577741, -0.0115371", \
                  "-0.000215565, -0.000392602, -0.000748631, -0.00146454, -0.00290128, -0.00577918, -0.0115382", \
                  "-0.000223865, -0.000401275, -0.00075736, -0.00147234, -0.00290728, -0.00578329, -0.0115409", \
                  "-0.000231676, -0.000409507, -0.000766118, -0.00148158, -0.00291611, -0.00579062, -0.0115464", \
                  "-0.000239045, -0.000417299, -0.000774498, -0.00149074, -0.00292613, -0.00580077, -0.0115554");
        }
      }
    }
  }

  cell ("detrak__ha_1") {
    area : 24.3984;
    cell_leakage_power : 0.00480059;
    leakage_power () {
      when : "!A&!B";
      value : 0.00455573;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00436734;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.00508135;
    }
    leakage_power () {
      when : "A&B";
      value : 0.00519793;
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
      capacitance : 0.00710203;
      rise_capacitance : 0.0070972;
      fall_capacitance : 0.00710686;
      max_transition : 15000;
    }
    pin ("B") {
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.00236612;
      rise_capacitance : 0.00236798;
      fall_capacitance : 0.00236426;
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
          values ("2444.7, 2570.92, 2817.74, 3309.98, 4290.68, 6244.85, 10152.5", \
                  "2708.95, 2834.75, 3080.55, 3571.94, 4552.38, 6507.62, 10416.7", \
                  "2967.58, 3093.32, 3339.04, 3830.37, 4810.58, 6765.82, 10675.3", \
                  "3368.37, 3493.82, 3740.45, 4232.15, 5212.42, 7167.16, 11076.2", \
                  "4184.39, 4310.15, 4556.88, 5047.07, 6026.32, 7980.19, 11888.2", \
                  "6210.72, 6337.89, 6585.55, 7074.28, 8052.47, 10006.5, 13913.4", \
                  "11089.7, 11220.9, 11470.6, 11959.7, 12935.1, 14885.3, 18789.5");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("606.54, 788.505, 1165.69, 1935.01, 3482.67, 6584.57, 12795", \
                  "604.613, 787.141, 1164.81, 1934.29, 3482.2, 6584.25, 12796.3", \
                  "604.55, 787.045, 1164.79, 1934.27, 3482.12, 6584.25, 12795.6", \
                  "606.567, 788.235, 1165.51, 1934.77, 3482.5, 6584.52, 12795.2", \
                  "616.112, 793.873, 1169.15, 1937.46, 3484.46, 6585.58, 12796.2", \
                  "631.468, 806.419, 1177.82, 1942.5, 3487.72, 6587.83, 12798.2", \
                  "686.565, 853.314, 1211.63, 1961.46, 3496.46, 6590.18, 12798.6");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("1564.13, 1606.66, 1676.68, 1793.49, 2003.57, 2407.91, 3207.41", \
                  "1644.32, 1686.82, 1756.87, 1873.75, 2083.88, 2488.21, 3287.67", \
                  "1845.29, 1887.76, 1957.84, 2074.83, 2285.06, 2689.46, 3488.9", \
                  "2317.61, 2360.13, 2430.25, 2547.35, 2757.75, 3162.33, 3961.92", \
                  "3539.49, 3582.2, 3652.52, 3769.81, 3980.39, 4385.2, 5185", \
                  "6261.69, 6304.7, 6375.37, 6492.88, 6703.61, 7108.56, 7908.54", \
                  "11405.4, 11470.3, 11567.9, 11710.2, 11935.7, 12342.6, 13135.8");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("275.023, 305.89, 368.441, 501.067, 785.616, 1382.31, 2599.19", \
                  "274.653, 305.821, 368.245, 500.82, 785.678, 1382.35, 2599.23", \
                  "274.908, 305.994, 368.272, 500.923, 785.679, 1382.37, 2599.23", \
                  "275.716, 306.626, 368.837, 501.281, 785.74, 1382.34, 2599.24", \
                  "276.981, 307.655, 369.633, 501.682, 785.847, 1382.37, 2599.22", \
                  "279.25, 309.493, 370.844, 502.275, 785.993, 1382.42, 2599.26", \
                  "451.025, 473.14, 516.481, 618.312, 859.952, 1414.15, 2607.68");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("4747.15, 4872.41, 5119.55, 5610.71, 6589.49, 8544.5, 12454.5", \
                  "4835.31, 4960.47, 5207.46, 5698.71, 6677.56, 8632.57, 12542.7", \
                  "5055.36, 5180.62, 5427.76, 5918.92, 6897.71, 8852.72, 12762.8", \
                  "5570.74, 5695.84, 5942.99, 6434.22, 7413, 9368.02, 13278.1", \
                  "6904.62, 7029.9, 7277.02, 7768.17, 8746.97, 10702, 14612", \
                  "9799.03, 9924.07, 10170.9, 10662.2, 11641, 13596, 17506", \
                  "15122, 15247, 15493.8, 15985, 16963.8, 18918.8, 22828.9");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("596.719, 781.416, 1161.15, 1931.46, 3480, 6582.78, 12796.4", \
                  "596.945, 781.365, 1161.09, 1931.34, 3479.96, 6582.76, 12793", \
                  "596.71, 781.407, 1161.14, 1931.46, 3480, 6582.77, 12796.4", \
                  "596.933, 781.389, 1161.12, 1931.42, 3479.97, 6582.77, 12796.4", \
                  "596.701, 781.413, 1161.15, 1931.48, 3480.02, 6582.77, 12796.4", \
                  "597.108, 781.404, 1161.08, 1931.38, 3480.01, 6582.77, 12796.1", \
                  "596.847, 781.355, 1161.07, 1931.32, 3480.07, 6582.72, 12795.5");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("4686.27, 4727.61, 4796.22, 4911.85, 5120.96, 5524.89, 6326.49", \
                  "4766.37, 4807.72, 4876.32, 4991.96, 5201.07, 5604.99, 6406.62", \
                  "4968.08, 5009.42, 5078.04, 5193.66, 5402.77, 5806.71, 6608.31", \
                  "5440.16, 5481.5, 5550.12, 5665.74, 5874.85, 6278.78, 7080.38", \
                  "6659.66, 6701, 6769.62, 6885.24, 7094.35, 7498.28, 8299.91", \
                  "9377.77, 9419.1, 9487.72, 9603.34, 9812.45, 10216.4, 11018", \
                  "14794.8, 14836.1, 14904.8, 15020.4, 15229.5, 15633.4, 16435");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("283.095, 313.835, 375.183, 506.437, 790.028, 1388.16, 2607.32", \
                  "283.246, 313.88, 375.319, 506.474, 790.012, 1388.13, 2607.4", \
                  "283.077, 313.829, 375.166, 506.43, 790.031, 1388.17, 2607.39", \
                  "283.083, 313.833, 375.17, 506.431, 790.032, 1388.17, 2607.39", \
                  "283.032, 313.82, 375.121, 506.411, 790.013, 1388.13, 2607.4", \
                  "283.156, 313.863, 375.23, 506.454, 790.025, 1388.15, 2607.3", \
                  "282.965, 313.756, 375.062, 506.39, 790.03, 1388.17, 2607.33");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00126431, 0.00126742, 0.00127268, 0.00127852, 0.00128493, 0.00128656, 0.00128764", \
                  "0.00129237, 0.00129485, 0.00129891, 0.00130368, 0.00131008, 0.00131275, 0.00131604", \
                  "0.00130535, 0.00130777, 0.00131173, 0.00131633, 0.00132243, 0.00132542, 0.00132823", \
                  "0.00131463, 0.00131747, 0.00132215, 0.00132721, 0.00133306, 0.00133547, 0.00133775", \
                  "0.00132596, 0.00132858, 0.00133298, 0.00133691, 0.00134103, 0.00134246, 0.00134554", \
                  "0.00133156, 0.00133382, 0.0013371, 0.00134094, 0.00134414, 0.00134518, 0.00134956", \
                  "0.00133309, 0.00133528, 0.00133815, 0.00134173, 0.00134464, 0.00134472, 0.00135009");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00256438, 0.00256683, 0.00256948, 0.00257285, 0.00257299, 0.0025744, 0.00257584", \
                  "0.00257438, 0.00257686, 0.00257966, 0.0025832, 0.00258335, 0.00258569, 0.00258781", \
                  "0.00258744, 0.00258985, 0.00259257, 0.00259634, 0.00259691, 0.00259926, 0.00260104", \
                  "0.00259978, 0.00260184, 0.00260436, 0.00260818, 0.00260922, 0.00261233, 0.00261454", \
                  "0.00261714, 0.00261904, 0.00262147, 0.00262551, 0.00262702, 0.00262965, 0.00263169", \
                  "0.00263647, 0.00263836, 0.00264072, 0.00264473, 0.00264582, 0.00264971, 0.00265454", \
                  "0.0026511, 0.00265303, 0.00265508, 0.00265912, 0.00266034, 0.00266366, 0.00266616");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00237987, 0.00238262, 0.00238616, 0.00239107, 0.00239739, 0.00239845, 0.00239927", \
                  "0.00237771, 0.00238054, 0.00238407, 0.00238899, 0.00239539, 0.002396, 0.00239563", \
                  "0.00237219, 0.00237495, 0.00237849, 0.0023834, 0.00238968, 0.00239063, 0.00239135", \
                  "0.00236275, 0.00236552, 0.00236903, 0.00237394, 0.00238018, 0.00238107, 0.0023818", \
                  "0.00235067, 0.00235337, 0.00235683, 0.00236174, 0.00236806, 0.00236904, 0.00236996", \
                  "0.00233668, 0.00233939, 0.00234285, 0.00234767, 0.00235414, 0.00235589, 0.00235751", \
                  "0.00232123, 0.0023239, 0.00232732, 0.00233199, 0.0023382, 0.00234036, 0.00234036");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00291444, 0.00291728, 0.00292087, 0.00292568, 0.00292975, 0.00293001, 0.00293027", \
                  "0.00291425, 0.00291711, 0.00292073, 0.00292555, 0.00292958, 0.00292972, 0.00293005", \
                  "0.00291225, 0.00291509, 0.00291869, 0.00292348, 0.00292751, 0.00292773, 0.00292797", \
                  "0.0029063, 0.00290914, 0.00291274, 0.00291753, 0.00292155, 0.00292186, 0.00292226", \
                  "0.00289487, 0.00289772, 0.00290133, 0.00290614, 0.00291017, 0.00291056, 0.00291278", \
                  "0.00287964, 0.0028825, 0.0028861, 0.00289094, 0.00289497, 0.00289475, 0.00289389", \
                  "0.00286086, 0.00286364, 0.00286716, 0.00287183, 0.00287573, 0.00287574, 0.00287549");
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
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("2752.7, 2876.2, 3121.96, 3612.26, 4591.65, 6548.8, 10461.5", \
                  "2831.86, 2955.3, 3201.09, 3691.36, 4670.59, 6627.56, 10539.6", \
                  "3031.95, 3155.37, 3401.14, 3891.48, 4870.72, 6827.46, 10739.1", \
                  "3504.08, 3627.55, 3873.36, 4363.7, 5343, 7299.74, 11211.1", \
                  "4727.53, 4850.97, 5096.79, 5587.11, 6566.3, 8522.86, 12435", \
                  "7453.48, 7576.93, 7822.62, 8312.74, 9291.62, 11247.9, 15159.7", \
                  "12780, 12903.3, 13148.9, 13638.6, 14617.1, 16573, 20483.9");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("593.67, 784.065, 1169.19, 1944.4, 3497.04, 6604.54, 12818.4", \
                  "593.676, 784.09, 1169.14, 1944.43, 3497.02, 6603.56, 12817.3", \
                  "593.624, 784.083, 1169.13, 1944.41, 3497, 6603.63, 12816.1", \
                  "593.672, 784.105, 1169.1, 1944.44, 3497.01, 6604.19, 12817.5", \
                  "593.908, 784.074, 1169.17, 1944.37, 3497.02, 6604.48, 12818.5", \
                  "596.259, 784.095, 1169.2, 1944.28, 3496.96, 6604.59, 12816.5", \
                  "673.5, 839.577, 1200.57, 1956.39, 3499.91, 6604.01, 12818.4");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("3731.77, 3806.25, 3924.06, 4102.37, 4376.08, 4827.95, 5652.41", \
                  "3898.84, 3973.18, 4091.21, 4269.58, 4543.28, 4995.15, 5819.62", \
                  "4150.98, 4225.35, 4343.36, 4521.68, 4795.38, 5247.25, 6071.73", \
                  "4634.23, 4708.61, 4826.45, 5004.81, 5278.55, 5730.48, 6555.01", \
                  "5790.66, 5864.86, 5981.73, 6160.04, 6434.09, 6886.29, 7711.01", \
                  "8426.3, 8500.74, 8617.52, 8795.22, 9069.9, 9522.68, 10347.8", \
                  "13490.1, 13563.7, 13679.5, 13856.2, 14130.6, 14583.3, 15408.4");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("478.893, 516.234, 585.059, 718.212, 988.131, 1547.68, 2724.56", \
                  "479.035, 515.957, 584.757, 718.221, 988.071, 1547.64, 2724.54", \
                  "478.919, 515.49, 584.724, 718.184, 987.435, 1547.56, 2724.48", \
                  "479.408, 516.056, 584.676, 718.013, 987.723, 1547.47, 2724.44", \
                  "480.033, 517.537, 586.906, 718.375, 987.131, 1547.34, 2724.44", \
                  "479.364, 518.035, 587.628, 719.886, 984.868, 1546.35, 2724.12", \
                  "526.552, 560.739, 626.034, 752.858, 1010.28, 1559.62, 2727.98");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("3958.03, 4083.23, 4332.24, 4826.28, 5805.55, 7762.58, 11674.4", \
                  "4038.73, 4163.45, 4412.49, 4906.51, 5885.79, 7842.87, 11754.9", \
                  "4240.03, 4365.19, 4614.19, 5108.23, 6087.49, 8044.55, 11956.3", \
                  "4712.15, 4837.25, 5086.24, 5580.29, 6559.55, 8516.6, 12428.3", \
                  "5931.93, 6056.68, 6305.69, 6799.75, 7779.01, 9736.05, 13648", \
                  "8649.98, 8774.72, 9023.73, 9517.77, 10497, 12454, 16365.9", \
                  "14064.9, 14190.4, 14439.4, 14933.4, 15912.5, 17869.3, 21780.8");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("605.323, 799.012, 1189.16, 1961.47, 3508.02, 6604.15, 12818", \
                  "605.277, 798.979, 1189.05, 1961.26, 3507.97, 6604.1, 12818.1", \
                  "605.249, 798.96, 1189.02, 1961.34, 3507.93, 6604.12, 12818", \
                  "605.411, 799.209, 1189.25, 1961.68, 3508.08, 6604.17, 12818.1", \
                  "605.691, 799.258, 1189.64, 1962.28, 3508.62, 6604.44, 12817.9", \
                  "606.082, 799.549, 1190.05, 1962.88, 3508.85, 6604.53, 12818.2", \
                  "618.179, 806.967, 1192.15, 1961.94, 3507.57, 6603.99, 12818.1");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("5505.7, 5580.97, 5699.14, 5877.6, 6151.32, 6602.75, 7426.31", \
                  "5593.6, 5668.87, 5787.15, 5965.56, 6239.28, 6690.7, 7514.27", \
                  "5813.77, 5889.04, 6007.22, 6185.68, 6459.4, 6910.8, 7734.37", \
                  "6329.1, 6404.35, 6522.59, 6701.04, 6974.74, 7426.12, 8249.69", \
                  "7663.12, 7738.38, 7856.55, 8035.02, 8308.71, 8760.14, 9583.72", \
                  "10557.3, 10632.6, 10750.8, 10929.2, 11202.9, 11654.5, 12478.3", \
                  "15880.3, 15955.6, 16073.8, 16252.1, 16525.8, 16977.6, 17801.7");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("480.502, 517.127, 586.556, 719.223, 987.825, 1547.31, 2724.38", \
                  "480.354, 517.099, 586.515, 719.21, 987.808, 1547.31, 2724.39", \
                  "480.5, 517.123, 586.553, 719.233, 987.792, 1547.3, 2724.34", \
                  "480.56, 517.084, 586.372, 719.313, 987.842, 1547.31, 2724.4", \
                  "480.545, 517.143, 586.564, 719.495, 988.029, 1547.38, 2724.41", \
                  "480.184, 517.112, 586.607, 719.53, 988.415, 1547.55, 2724.45", \
                  "480.654, 517.298, 586.751, 720.875, 988.577, 1547.81, 2724.48");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00192592, 0.00201872, 0.00220215, 0.00256607, 0.00328702, 0.00472666, 0.00760564", \
                  "0.00192513, 0.00201787, 0.00220128, 0.00256523, 0.00328624, 0.00472767, 0.0076068", \
                  "0.00192408, 0.00201666, 0.00219971, 0.00256347, 0.0032845, 0.00472636, 0.00760555", \
                  "0.00191796, 0.00201006, 0.00219269, 0.00255624, 0.00327744, 0.00471981, 0.00759976", \
                  "0.00190983, 0.00200178, 0.00218428, 0.00254788, 0.0032693, 0.00471156, 0.0075915", \
                  "0.00190123, 0.00199305, 0.00217556, 0.00253903, 0.00326009, 0.00470271, 0.0075878", \
                  "0.00189065, 0.00198265, 0.00216477, 0.00252843, 0.00324966, 0.00469219, 0.00757291");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.002223, 0.00213631, 0.00196145, 0.00160714, 0.000892189, -0.000546676, -0.00342672", \
                  "0.00223381, 0.00214682, 0.00197137, 0.00161648, 0.000901516, -0.000536794, -0.00341575", \
                  "0.00223263, 0.00214558, 0.00196995, 0.00161481, 0.000899768, -0.000538125, -0.00341719", \
                  "0.00222723, 0.00214016, 0.00196452, 0.00160927, 0.000894162, -0.000543495, -0.00342231", \
                  "0.00222059, 0.00213307, 0.00195694, 0.00160091, 0.000885073, -0.000552439, -0.00342991", \
                  "0.00221019, 0.00212246, 0.00194576, 0.00158973, 0.000873617, -0.000563645, -0.00343968", \
                  "0.00219612, 0.00210833, 0.0019313, 0.0015751, 0.000858863, -0.000578716, -0.00345387");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00319154, 0.00328483, 0.00346955, 0.00383596, 0.00456124, 0.00600416, 0.00888473", \
                  "0.00318832, 0.00328167, 0.00346633, 0.00383276, 0.00455822, 0.00600106, 0.00888154", \
                  "0.00318284, 0.00327625, 0.00346102, 0.00382743, 0.00455266, 0.00599572, 0.00887652", \
                  "0.00317358, 0.00326706, 0.00345186, 0.00381801, 0.00454278, 0.00598556, 0.00886636", \
                  "0.00315944, 0.00325273, 0.00343715, 0.00380263, 0.00452676, 0.00596926, 0.00885145", \
                  "0.00313815, 0.0032312, 0.00341538, 0.00378033, 0.00450466, 0.00594672, 0.00882679", \
                  "0.00311216, 0.00320513, 0.0033891, 0.00375403, 0.00447775, 0.00592001, 0.00880047");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00299841, 0.00291203, 0.00273752, 0.00238508, 0.00167352, 0.000238145, -0.00263895", \
                  "0.00299704, 0.00291069, 0.00273618, 0.00238377, 0.0016723, 0.000236714, -0.002641", \
                  "0.00299214, 0.00290575, 0.00273123, 0.00237881, 0.00166733, 0.000231974, -0.00264518", \
                  "0.00298337, 0.00289697, 0.00272237, 0.00236978, 0.0016582, 0.000222938, -0.00265406", \
                  "0.00296939, 0.00288289, 0.00270804, 0.00235505, 0.00164313, 0.00020793, -0.00266863", \
                  "0.00295001, 0.00286331, 0.002688, 0.00233426, 0.0016218, 0.000186799, -0.00268906", \
                  "0.00292506, 0.00283792, 0.002662, 0.00230757, 0.00159458, 0.000159724, -0.00271659");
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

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
      capacitance : 0.00709545;
      rise_capacitance : 0.0070906;
      fall_capacitance : 0.0071003;
      max_transition : 15000;
    }
    pin ("B") {
      direction : "input";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      capacitance : 0.00236639;
      rise_capacitance : 0.00236825;
      fall_capacitance : 0.00236453;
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
          values ("2447.61, 2573.71, 2820.58, 3312.81, 4293.51, 6247.69, 10155.3", \
                  "2711.59, 2836.86, 3082.82, 3574.19, 4554.6, 6509.88, 10419", \
                  "2969.84, 3095.44, 3341.26, 3832.52, 4812.72, 6768, 10677.5", \
                  "3370.52, 3495.68, 3742.46, 4234.19, 5214.53, 7169.28, 11078.4", \
                  "4186.64, 4312.61, 4559.48, 5049.3, 6028.57, 7982.46, 11890.5", \
                  "6211.47, 6338.65, 6586.32, 7075, 8053.18, 10007.3, 13914.1", \
                  "11089.9, 11221, 11470.7, 11959.8, 12935.2, 14885.4, 18789.7");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("606.589, 788.495, 1165.69, 1935.04, 3482.67, 6584.57, 12795", \
                  "604.836, 786.946, 1164.7, 1934.19, 3482.2, 6584.28, 12793.7", \
                  "604.572, 787.055, 1164.85, 1934.3, 3482.11, 6584.22, 12796.3", \
                  "606.679, 788.198, 1165.42, 1934.8, 3482.54, 6584.53, 12796.2", \
                  "614.776, 793.915, 1169.18, 1937.26, 3484.14, 6585.57, 12795.2", \
                  "631.58, 806.501, 1177.83, 1942.52, 3487.73, 6587.84, 12795.6", \
                  "686.548, 853.315, 1211.62, 1961.48, 3496.48, 6590.16, 12798.3");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("1564.14, 1606.66, 1676.68, 1793.5, 2003.58, 2407.92, 3207.39", \
                  "1644.33, 1686.82, 1756.87, 1873.76, 2083.88, 2488.21, 3287.66", \
                  "1845.29, 1887.76, 1957.84, 2074.83, 2285.06, 2689.46, 3488.93", \
                  "2317.63, 2360.14, 2430.26, 2547.37, 2757.76, 3162.34, 3961.92", \
                  "3539.59, 3582.27, 3652.58, 3769.87, 3980.45, 4385.25, 5185.05", \
                  "6261.69, 6304.7, 6375.37, 6492.88, 6703.61, 7108.56, 7908.54", \
                  "11405.4, 11470.2, 11567.9, 11710.2, 11935.7, 12342.6, 13135.8");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("275.024, 305.89, 368.443, 501.065, 785.614, 1382.35, 2599.22", \
                  "274.652, 305.825, 368.242, 500.82, 785.659, 1382.38, 2599.21", \
                  "274.907, 305.995, 368.274, 500.92, 785.678, 1382.36, 2599.27", \
                  "275.677, 306.613, 368.787, 501.259, 785.726, 1382.33, 2599.22", \
                  "276.84, 307.754, 369.518, 501.65, 785.873, 1382.36, 2599.19", \
                  "279.25, 309.496, 370.842, 502.272, 785.989, 1382.42, 2599.25", \
                  "451.043, 473.219, 516.403, 618.309, 859.95, 1414.15, 2607.67");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("4747.42, 4872.69, 5119.83, 5610.98, 6589.77, 8544.78, 12454.8", \
                  "4835.6, 4960.75, 5207.71, 5699.01, 6677.83, 8632.84, 12542.8", \
                  "5055.6, 5180.87, 5428.01, 5919.17, 6897.97, 8852.97, 12763", \
                  "5571.43, 5696.43, 5943.19, 6434.5, 7413.28, 9368.31, 13278.5", \
                  "6904.9, 7030.17, 7277.28, 7768.44, 8747.24, 10702.2, 14612.3", \
                  "9799.31, 9924.34, 10171.1, 10662.4, 11641.3, 13596.3, 17506.4", \
                  "15122.3, 15247.3, 15494, 15985.3, 16964.1, 18919.1, 22829.1");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("596.734, 781.425, 1161.16, 1931.47, 3480.01, 6582.79, 12796.3", \
                  "596.953, 781.377, 1161.09, 1931.35, 3479.97, 6582.78, 12794.6", \
                  "596.723, 781.42, 1161.16, 1931.47, 3480.02, 6582.78, 12796.3", \
                  "596.878, 781.316, 1161.06, 1931.31, 3480.06, 6582.6, 12796.2", \
                  "596.708, 781.423, 1161.16, 1931.48, 3480.02, 6582.78, 12796.3", \
                  "597.119, 781.414, 1161.09, 1931.39, 3480.01, 6582.71, 12796.1", \
                  "596.864, 781.34, 1161.06, 1931.32, 3480.06, 6582.79, 12796.4");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("4686.48, 4727.81, 4796.43, 4912.06, 5121.17, 5525.1, 6326.71", \
                  "4766.59, 4807.93, 4876.54, 4992.18, 5201.28, 5605.21, 6406.82", \
                  "4968.29, 5009.63, 5078.25, 5193.87, 5402.98, 5806.92, 6608.55", \
                  "5440.35, 5481.69, 5550.31, 5665.93, 5875.03, 6278.96, 7080.58", \
                  "6659.87, 6701.21, 6769.83, 6885.45, 7094.56, 7498.49, 8300.12", \
                  "9377.98, 9419.31, 9487.92, 9603.56, 9812.66, 10216.6, 11018.2", \
                  "14795, 14836.3, 14905, 15020.6, 15229.7, 15633.6, 16435.2");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("283.107, 313.839, 375.192, 506.442, 790.026, 1388.15, 2607.3", \
                  "283.215, 313.878, 375.284, 506.464, 790, 1388.16, 2607.32", \
                  "283.085, 313.832, 375.174, 506.433, 790.029, 1388.12, 2607.32", \
                  "282.905, 313.729, 375.039, 506.379, 790.025, 1388.17, 2607.31", \
                  "283.038, 313.823, 375.127, 506.413, 790.013, 1388.14, 2607.37", \
                  "283.21, 313.877, 375.28, 506.467, 790.017, 1388.16, 2607.35", \
                  "282.972, 313.759, 375.068, 506.391, 790.032, 1388.16, 2607.32");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00126563, 0.00126874, 0.001274, 0.00127986, 0.00128629, 0.00128788, 0.00128899", \
                  "0.00129353, 0.00129602, 0.0013001, 0.00130489, 0.0013113, 0.00131264, 0.00131552", \
                  "0.0013066, 0.00130905, 0.00131297, 0.00131757, 0.0013237, 0.00132634, 0.00133007", \
                  "0.00131587, 0.0013187, 0.00132341, 0.00132846, 0.00133434, 0.00133659, 0.00134063", \
                  "0.00132726, 0.00132984, 0.00133423, 0.00133816, 0.0013423, 0.00134383, 0.00134497", \
                  "0.00133274, 0.001335, 0.00133832, 0.00134215, 0.0013454, 0.0013456, 0.0013496", \
                  "0.00133445, 0.00133663, 0.00133951, 0.00134309, 0.00134595, 0.00134639, 0.00135097");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00256492, 0.00256736, 0.00257005, 0.00257345, 0.00257357, 0.00257501, 0.00257651", \
                  "0.0025749, 0.00257742, 0.00258022, 0.00258386, 0.00258402, 0.00258526, 0.00258672", \
                  "0.00258803, 0.00259038, 0.0025931, 0.00259705, 0.00259755, 0.00259882, 0.00259996", \
                  "0.00260028, 0.00260237, 0.00260488, 0.00260872, 0.00260982, 0.00261306, 0.00261425", \
                  "0.00261769, 0.00261958, 0.00262199, 0.00262601, 0.00262752, 0.00263022, 0.00263242", \
                  "0.00263696, 0.00263888, 0.00264123, 0.00264505, 0.00264637, 0.00265033, 0.00265484", \
                  "0.00265163, 0.00265356, 0.0026556, 0.00265967, 0.00266095, 0.00266458, 0.00266907");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00238039, 0.00238315, 0.00238668, 0.00239159, 0.00239791, 0.002399, 0.00239983", \
                  "0.00237822, 0.00238106, 0.0023846, 0.0023895, 0.00239596, 0.00239715, 0.00239666", \
                  "0.0023727, 0.00237546, 0.00237898, 0.00238389, 0.00239024, 0.00239123, 0.00239202", \
                  "0.00236327, 0.00236601, 0.00236954, 0.00237445, 0.00238079, 0.00238133, 0.00238131", \
                  "0.0023512, 0.0023539, 0.00235736, 0.00236222, 0.00236852, 0.00236964, 0.0023706", \
                  "0.00233721, 0.00233992, 0.00234338, 0.00234819, 0.00235463, 0.00235628, 0.00235682", \
                  "0.00232176, 0.00232442, 0.00232783, 0.0023325, 0.00233865, 0.00234081, 0.00234355");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00291446, 0.0029173, 0.00292089, 0.00292573, 0.00292979, 0.00292985, 0.00293016", \
                  "0.00291428, 0.00291714, 0.00292076, 0.00292556, 0.00292965, 0.00292992, 0.00293017", \
                  "0.00291227, 0.00291511, 0.0029187, 0.00292351, 0.00292758, 0.00292782, 0.00292809", \
                  "0.00290634, 0.00290917, 0.00291276, 0.00291756, 0.00292155, 0.00292152, 0.00292134", \
                  "0.0028949, 0.00289775, 0.00290135, 0.00290617, 0.00291013, 0.00291003, 0.00290984", \
                  "0.00287968, 0.00288252, 0.00288614, 0.00289092, 0.00289495, 0.00289411, 0.00289708", \
                  "0.0028609, 0.00286369, 0.0028672, 0.00287188, 0.0028758, 0.00287587, 0.00287564");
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
          values ("2754.67, 2878.15, 3123.91, 3614.19, 4593.61, 6550.75, 10463.4", \
                  "2833.76, 2957.24, 3203.01, 3693.35, 4672.59, 6629.48, 10542.1", \
                  "3033.84, 3157.34, 3403.11, 3893.48, 4872.74, 6829.38, 10741.7", \
                  "3506.03, 3629.54, 3875.34, 4365.69, 5344.97, 7301.71, 11213.3", \
                  "4729.52, 4852.96, 5098.77, 5589.09, 6568.27, 8524.84, 12436.9", \
                  "7455.44, 7578.91, 7824.59, 8314.68, 9293.54, 11249.9, 15161.5", \
                  "12782.5, 12905.8, 13151.3, 13641.1, 14619.6, 16575.5, 20486.6");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("593.682, 784.108, 1169.24, 1944.33, 3497, 6604.51, 12818.3", \
                  "593.668, 784.065, 1169.21, 1944.32, 3497.01, 6604.55, 12818", \
                  "593.679, 784.048, 1169.22, 1944.31, 3497, 6604.53, 12818.1", \
                  "593.691, 784.087, 1169.18, 1944.44, 3497.02, 6603.48, 12818", \
                  "593.914, 784.097, 1169.17, 1944.39, 3497.03, 6604.54, 12818.4", \
                  "596.427, 784.117, 1169.12, 1944.42, 3497, 6604.57, 12817", \
                  "673.64, 839.655, 1200.53, 1956.32, 3499.71, 6604.28, 12817.2");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("3735.31, 3809.82, 3927.68, 4106.05, 4379.81, 4831.72, 5656.22", \
                  "3902.14, 3976.65, 4094.69, 4273.06, 4546.83, 4998.75, 5823.25", \
                  "4154.21, 4228.83, 4346.77, 4525.11, 4798.86, 5250.78, 6075.28", \
                  "4637.41, 4711.96, 4829.87, 5008.2, 5281.98, 5733.94, 6558.49", \
                  "5793.84, 5868.11, 5985.07, 6163.45, 6437.54, 6889.79, 7714.54", \
                  "8429.4, 8503.9, 8620.64, 8798.35, 9073.1, 9525.93, 10351.1", \
                  "13493.3, 13566.9, 13682.7, 13859.6, 14134, 14586.7, 15411.9");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("479.064, 516.422, 585.236, 718.286, 988.241, 1547.75, 2724.55", \
                  "479.037, 516.149, 584.871, 718.21, 988.074, 1547.75, 2724.57", \
                  "478.787, 515.984, 584.616, 718.136, 987.698, 1547.63, 2724.53", \
                  "479.136, 516.336, 585.162, 718.245, 987.862, 1547.57, 2724.48", \
                  "480.269, 518.013, 587.247, 718.839, 987.625, 1547.41, 2724.43", \
                  "479.295, 518.293, 587.499, 719.862, 985.013, 1546.42, 2724.17", \
                  "526.418, 561.191, 625.888, 753.166, 1010.62, 1559.75, 2728.04");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("3958.53, 4083.7, 4332.71, 4826.76, 5806.03, 7763.07, 11675.1", \
                  "4039.2, 4163.94, 4412.96, 4906.99, 5886.28, 7843.3, 11755.1", \
                  "4240.5, 4365.67, 4614.66, 5108.7, 6087.96, 8044.99, 11956.8", \
                  "4712.65, 4837.64, 5086.75, 5580.76, 6560.02, 8517.06, 12429.1", \
                  "5932.41, 6057.16, 6306.17, 6800.22, 7779.49, 9736.52, 13648.5", \
                  "8650.47, 8775.2, 9024.22, 9518.25, 10497.5, 12454.5, 16366.4", \
                  "14065.4, 14190.9, 14439.9, 14933.8, 15912.9, 17869.8, 21781.3");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("605.363, 799.016, 1189.13, 1961.35, 3508.02, 6604.8, 12817.4", \
                  "605.333, 798.975, 1189.04, 1961.33, 3507.92, 6604.12, 12818", \
                  "605.303, 798.96, 1189.03, 1961.31, 3507.9, 6604.11, 12818", \
                  "605.475, 799.23, 1189.25, 1961.67, 3508.05, 6604.16, 12818.1", \
                  "605.716, 799.268, 1189.63, 1962.27, 3508.6, 6604.43, 12817.9", \
                  "606.08, 799.56, 1189.99, 1962.98, 3509.23, 6604.66, 12818", \
                  "618.174, 806.954, 1192.14, 1961.92, 3507.25, 6603.87, 12818.1");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("5507.37, 5582.66, 5700.9, 5879.4, 6153.17, 6604.63, 7428.22", \
                  "5595.28, 5670.58, 5788.88, 5967.34, 6241.12, 6692.58, 7516.17", \
                  "5815.43, 5890.73, 6008.97, 6187.49, 6461.25, 6912.69, 7736.28", \
                  "6330.8, 6406.11, 6524.29, 6702.79, 6976.55, 7427.99, 8251.58", \
                  "7664.77, 7740.06, 7858.29, 8036.8, 8310.54, 8762.01, 9585.63", \
                  "10559, 10634.3, 10752.6, 10931, 11204.8, 11656.4, 12480.2", \
                  "15882.1, 15957.3, 16075.5, 16253.9, 16527.7, 16979.5, 17803.6");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("480.641, 517.292, 586.738, 719.381, 987.961, 1547.41, 2724.39", \
                  "480.504, 517.268, 586.652, 719.367, 987.945, 1547.38, 2724.38", \
                  "480.682, 517.306, 586.741, 719.393, 987.923, 1547.39, 2724.44", \
                  "480.883, 517.389, 586.713, 719.473, 987.975, 1547.41, 2724.4", \
                  "480.676, 517.307, 586.748, 719.661, 988.147, 1547.44, 2724.46", \
                  "480.244, 517.259, 586.772, 719.702, 988.549, 1547.65, 2724.49", \
                  "480.959, 517.423, 586.73, 721.023, 988.69, 1547.9, 2724.52");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00192622, 0.00201902, 0.00220247, 0.00256639, 0.00328731, 0.00472696, 0.00760596", \
                  "0.00192545, 0.0020182, 0.0022016, 0.00256561, 0.00328659, 0.0047275, 0.00760615", \
                  "0.00192446, 0.00201701, 0.00220005, 0.0025639, 0.00328489, 0.00472621, 0.00760508", \
                  "0.00191833, 0.00201042, 0.00219321, 0.00255647, 0.00327795, 0.00472027, 0.00760209", \
                  "0.00191025, 0.0020022, 0.00218469, 0.00254828, 0.0032697, 0.004712, 0.007592", \
                  "0.00190167, 0.0019935, 0.00217598, 0.00253941, 0.00326067, 0.00470365, 0.00758539", \
                  "0.00189114, 0.00198318, 0.00216531, 0.00252885, 0.00325054, 0.00469185, 0.00757484");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00222222, 0.00213552, 0.00196066, 0.00160636, 0.000891402, -0.000547482, -0.00342751", \
                  "0.00223294, 0.00214595, 0.00197051, 0.00161563, 0.000900674, -0.000538292, -0.00341745", \
                  "0.00223185, 0.00214482, 0.00196917, 0.00161402, 0.000898989, -0.000539086, -0.0034177", \
                  "0.00222647, 0.00213939, 0.00196377, 0.00160852, 0.000893415, -0.000544329, -0.00342226", \
                  "0.00221989, 0.00213237, 0.00195624, 0.0016002, 0.00088437, -0.000553097, -0.00343154", \
                  "0.00220947, 0.00212174, 0.00194505, 0.00158902, 0.000872932, -0.000564761, -0.00344098", \
                  "0.00219554, 0.00210771, 0.00193071, 0.0015745, 0.00085823, -0.000579158, -0.00345471");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00319235, 0.00328566, 0.00347031, 0.00383673, 0.00456232, 0.00600445, 0.00888594", \
                  "0.00318916, 0.00328248, 0.0034672, 0.00383362, 0.00455899, 0.00600209, 0.00888275", \
                  "0.00318366, 0.00327703, 0.00346182, 0.00382823, 0.00455349, 0.00599656, 0.00887735", \
                  "0.0031744, 0.00326787, 0.00345267, 0.00381883, 0.00454359, 0.00598619, 0.00886671", \
                  "0.00316025, 0.00325353, 0.00343795, 0.00380343, 0.00452753, 0.00596979, 0.00885077", \
                  "0.00313896, 0.00323202, 0.00341623, 0.00378139, 0.00450532, 0.00594722, 0.00882954", \
                  "0.00311298, 0.00320594, 0.00338989, 0.00375483, 0.00447865, 0.00592079, 0.00880114");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.00299842, 0.00291203, 0.00273752, 0.00238508, 0.00167352, 0.000238157, -0.00263893", \
                  "0.00299703, 0.00291068, 0.00273617, 0.00238376, 0.00167232, 0.000237021, -0.00264075", \
                  "0.00299214, 0.00290575, 0.00273123, 0.0023788, 0.00166735, 0.000232024, -0.0026451", \
                  "0.00298337, 0.00289695, 0.00272235, 0.00236977, 0.00165824, 0.000222801, -0.00265457", \
                  "0.00296938, 0.00288288, 0.00270804, 0.00235502, 0.0016431, 0.000207963, -0.00266858", \
                  "0.00295001, 0.0028633, 0.002688, 0.00233426, 0.00162178, 0.000186737, -0.00268967", \
                  "0.00292506, 0.00283791, 0.00266199, 0.00230756, 0.00159454, 0.00015969, -0.00271526");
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

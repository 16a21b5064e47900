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
      capacitance : 0.00199202;
      rise_capacitance : 0.00199234;
      fall_capacitance : 0.0019917;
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
          values ("432.147, 555.377, 801.163, 1290.4, 2268.35, 4223.04, 8130.97", \
                  "512.423, 635.67, 881.237, 1371.27, 2349.35, 4304.11, 8212.26", \
                  "713.803, 837.988, 1083.77, 1573.78, 2552.48, 4507.4, 8416.44", \
                  "1188.87, 1312.33, 1557.55, 2047.55, 3026.54, 4982.22, 8891.25", \
                  "2402.39, 2536.04, 2780.58, 3268.93, 4247.15, 6202.77, 10111.9", \
                  "4695.37, 5000.26, 5432.5, 5988.76, 6964.69, 8919.13, 12828.5", \
                  "8369.57, 9005.59, 9911.52, 11064.5, 12405, 14359.2, 18267");
        }
        rise_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("526.455, 720.477, 1109.54, 1886.59, 3440.08, 6545.97, 12757.9", \
                  "526.767, 720.366, 1109.62, 1886.62, 3440.27, 6546.03, 12757.8", \
                  "527.264, 720.49, 1109.47, 1886.84, 3439.86, 6546.54, 12758.4", \
                  "531.852, 720.652, 1109.31, 1886.6, 3439.79, 6546.43, 12756.9", \
                  "744.016, 861.396, 1164.12, 1887.97, 3440.11, 6546.24, 12757.8", \
                  "1639.33, 1686.98, 1777.03, 2213.1, 3494.64, 6546.55, 12758.7", \
                  "3457.18, 3556.56, 3674.7, 3800.94, 4415.28, 6767.94, 12759.1");
        }
        cell_fall ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("139.034, 163.994, 213.975, 313.881, 513.381, 912.226, 1709.79", \
                  "227.987, 253.24, 303.19, 403.065, 602.595, 1001.45, 1799.06", \
                  "451.142, 476.188, 526.175, 626.159, 825.736, 1224.63, 2022.24", \
                  "967.034, 996.982, 1047.11, 1146.94, 1346.46, 1745.34, 2542.96", \
                  "2174.49, 2248.34, 2354.1, 2487.34, 2687.04, 3085.87, 3883.5", \
                  "4553.37, 4727.01, 4973.55, 5282.71, 5640.55, 6066.14, 6863.53", \
                  "8759.45, 9136.78, 9664.82, 10326.2, 11088.4, 11917.7, 12824.6");
        }
        fall_transition ("delay_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("103.671, 141.571, 218.022, 370.781, 676.217, 1286.98, 2508.4", \
                  "103.541, 141.551, 218.018, 370.823, 676.25, 1286.94, 2508.43", \
                  "105.648, 141.752, 218.026, 370.773, 676.246, 1286.95, 2508.39", \
                  "155.754, 176.816, 232.985, 371.794, 676.251, 1286.94, 2508.42", \
                  "383.977, 396.195, 410.408, 474.157, 702.646, 1286.95, 2508.44", \
                  "909.696, 933.502, 959.719, 986.847, 1040.53, 1411.67, 2509.7", \
                  "1982.94, 2026.94, 2070.58, 2119.15, 2152.23, 2207.01, 2851.7");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("0.000900223, 0.0010811, 0.00144212, 0.00216266, 0.00360101, 0.00647669, 0.0122366", \
                  "0.000897249, 0.00107887, 0.00144086, 0.00216164, 0.00360075, 0.00647675, 0.0122369", \
                  "0.000892414, 0.00107415, 0.0014367, 0.00215917, 0.00359822, 0.00647586, 0.0122371", \
                  "0.000887048, 0.0010686, 0.0014309, 0.0021536, 0.0035952, 0.00647196, 0.012233", \
                  "0.000882297, 0.00106335, 0.00142491, 0.00214675, 0.00358767, 0.00646541, 0.0122279", \
                  "0.000877519, 0.00105803, 0.00141877, 0.00213934, 0.00357934, 0.00645668, 0.0122222", \
                  "0.000871506, 0.00105214, 0.00141343, 0.00213275, 0.00357165, 0.00644911, 0.0122117");
        }
        fall_power ("energy_7x7") {
          index_1 ("80, 200, 500, 1200, 3000, 7000, 15000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ("-0.000181104, -0.000360111, -0.000719184, -0.00143857, -0.00287826, -0.00575819, -0.0115184", \
                  "-0.000184863, -0.000363253, -0.000721549, -0.00144028, -0.00287953, -0.00575919, -0.0115192", \
                  "-0.000190655, -0.000368102, -0.000725219, -0.00144278, -0.00288113, -0.00576023, -0.01152", \
                  "-0.000197616, -0.000374815, -0.000731072, -0.0014472, -0.00288408, -0.00576209, -0.0115211", \
                  "-0.000205423, -0.00038297, -0.000739318, -0.00145452, -0.00288972, -0.00576593, -0.0115236", \
                  "-0.000212884, -0.000390892, -0.000747677, -0.00146338, -0.00289819, -0.00577297, -0.0115289", \
                  "-0.000219934, -0.000398335, -0.000755715, -0.00147218, -0.00290784, -0.00578279, -0.0115377");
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

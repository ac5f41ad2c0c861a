/* Written by char/ from ngspice runs on the netlists that signoff extract writes. Rebuild with make char. */
library (eph_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.15, 0.4, 1");
    index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.15, 0.4, 1");
    index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
  }
  cell (eph_inv_x1) {
    area : 11.2896;
    cell_footprint : "inv";
    cell_leakage_power : 57.9978;
    leakage_power () {
      when : "!A";
      value : 37.4812;
    }
    leakage_power () {
      when : "A";
      value : 78.5144;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00398558;
      rise_capacitance : 0.00398628;
      fall_capacitance : 0.00398488;
      max_transition : 1;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.07;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.016678, 0.027166, 0.049721, 0.099524, 0.209726", \
            "0.031074, 0.043699, 0.066315, 0.116447, 0.226919", \
            "0.048436, 0.072831, 0.107474, 0.159539, 0.270128", \
            "0.068788, 0.109916, 0.171091, 0.257223, 0.379093", \
            "0.090657, 0.154257, 0.252707, 0.398027, 0.602077" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.011232, 0.025191, 0.05714, 0.129071, 0.288916", \
            "0.018939, 0.028261, 0.05715, 0.129075, 0.288913", \
            "0.037523, 0.052235, 0.074274, 0.132699, 0.288913", \
            "0.068363, 0.094909, 0.13248, 0.185627, 0.306809", \
            "0.121933, 0.165217, 0.22957, 0.31974, 0.44497" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.014961, 0.023299, 0.041184, 0.080779, 0.168478", \
            "0.029552, 0.040704, 0.058852, 0.09872, 0.186594", \
            "0.048424, 0.070188, 0.100706, 0.144103, 0.232046", \
            "0.073257, 0.111045, 0.166083, 0.242305, 0.346602", \
            "0.105667, 0.165757, 0.256817, 0.388147, 0.569227" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00836, 0.018721, 0.042442, 0.095865, 0.214577", \
            "0.015564, 0.022253, 0.042711, 0.095866, 0.214578", \
            "0.032977, 0.044672, 0.061324, 0.101178, 0.214577", \
            "0.063281, 0.085327, 0.115294, 0.156406, 0.237826", \
            "0.117002, 0.15493, 0.20856, 0.28072, 0.37787" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00490172, 0.00513835, 0.00528072, 0.005349, 0.00538008", \
            "0.00470318, 0.00482593, 0.00501504, 0.00519, 0.005301", \
            "0.00488255, 0.00485408, 0.00489144, 0.00501396, 0.0051672", \
            "0.00569929, 0.00547207, 0.00526608, 0.00513756, 0.00513072", \
            "0.00807484, 0.00753624, 0.00691404, 0.0063024, 0.00580104" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "-0.000661316, -0.0004316, -0.000314298, -0.000262355, -0.000239238", \
            "-0.000926135, -0.000762868, -0.000554434, -0.000394739, -0.00030445", \
            "-0.000786367, -0.000792943, -0.000715154, -0.000561144, -0.000413407", \
            "3.46414e-06, -0.000219058, -0.000404779, -0.000490294, -0.000455017", \
            "0.00235994, 0.00180878, 0.00117741, 0.00058279, 0.000133284" \
          );
        }
      }
    }
  }
  cell (eph_tap) {
    area : 5.6448;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}

/* Written by char/ from ngspice runs on the netlists that signoff extract writes. Rebuild with make char. */
library (eph_ss_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss;
  voltage_map (VDD, 1.08);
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
    cell_leakage_power : 303.456;
    leakage_power () {
      when : "!A";
      value : 131.915;
    }
    leakage_power () {
      when : "A";
      value : 474.996;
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
      capacitance : 0.00386569;
      rise_capacitance : 0.00386544;
      fall_capacitance : 0.00386595;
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
            "0.024587, 0.040845, 0.07594, 0.153836, 0.326459", \
            "0.041727, 0.057724, 0.093265, 0.17164, 0.344553", \
            "0.069038, 0.097848, 0.138188, 0.216667, 0.389899", \
            "0.103278, 0.155983, 0.230039, 0.330771, 0.503989", \
            "0.142467, 0.229377, 0.357817, 0.536157, 0.776387" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.017681, 0.039283, 0.088686, 0.199848, 0.446916", \
            "0.021059, 0.03946, 0.088689, 0.199848, 0.446914", \
            "0.044224, 0.060462, 0.095616, 0.199847, 0.446914", \
            "0.084864, 0.114505, 0.155535, 0.22966, 0.448565", \
            "0.153017, 0.20644, 0.27991, 0.37829, 0.5391" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.022455, 0.036205, 0.065948, 0.132094, 0.278751", \
            "0.039728, 0.053748, 0.08396, 0.150496, 0.297365", \
            "0.067617, 0.093887, 0.130281, 0.196885, 0.343988", \
            "0.105728, 0.15411, 0.221773, 0.313521, 0.461285", \
            "0.155487, 0.236757, 0.355257, 0.518447, 0.737407" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.014073, 0.031279, 0.070648, 0.159261, 0.356178", \
            "0.017761, 0.03171, 0.070653, 0.159262, 0.356175", \
            "0.03939, 0.05278, 0.078878, 0.159313, 0.356176", \
            "0.078774, 0.104024, 0.138013, 0.193121, 0.359896", \
            "0.14684, 0.19411, 0.2567, 0.33835, 0.45919" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00402716, 0.00418363, 0.00425855, 0.00429106, 0.00430574", \
            "0.00379683, 0.00394454, 0.00410087, 0.00420941, 0.00426827", \
            "0.00378026, 0.00383004, 0.00393606, 0.00407419, 0.00418759", \
            "0.00402191, 0.00395925, 0.00393714, 0.00398164, 0.00408305", \
            "0.00486621, 0.00462886, 0.00439927, 0.00422183, 0.00413953" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "-0.000339978, -0.000195029, -0.000132113, -0.000105479, -9.32596e-05", \
            "-0.000598622, -0.000429975, -0.000273824, -0.000177156, -0.000127628", \
            "-0.000634027, -0.000569188, -0.000440911, -0.00029747, -0.000194668", \
            "-0.000381966, -0.000441645, -0.000454053, -0.000390586, -0.000282908", \
            "0.000498529, 0.000268831, 3.63026e-05, -0.000141934, -0.00021457" \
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

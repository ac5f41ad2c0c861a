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
      capacitance : 0.00391598;
      rise_capacitance : 0.00391572;
      fall_capacitance : 0.00391624;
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
            "0.024839, 0.041097, 0.076195, 0.154092, 0.326717", \
            "0.041956, 0.05796, 0.09351, 0.171891, 0.344808", \
            "0.069513, 0.098164, 0.138421, 0.216908, 0.390148", \
            "0.104069, 0.156512, 0.230388, 0.331009, 0.504229", \
            "0.143677, 0.230217, 0.358377, 0.536527, 0.776637" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.017907, 0.039505, 0.088909, 0.200069, 0.447138", \
            "0.021173, 0.039648, 0.088911, 0.200071, 0.447136", \
            "0.044413, 0.060545, 0.09578, 0.20007, 0.447136", \
            "0.085248, 0.114716, 0.155651, 0.229802, 0.448778", \
            "0.153712, 0.20686, 0.28014, 0.37841, 0.53924" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.022674, 0.036421, 0.066167, 0.132314, 0.278972", \
            "0.039964, 0.053952, 0.084171, 0.150712, 0.297586", \
            "0.068049, 0.094173, 0.130481, 0.197094, 0.344203", \
            "0.106451, 0.154592, 0.222089, 0.313737, 0.461492", \
            "0.156627, 0.237537, 0.355767, 0.518787, 0.737637" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.014241, 0.031456, 0.070828, 0.159437, 0.356354", \
            "0.017846, 0.031865, 0.070826, 0.15944, 0.356353", \
            "0.039537, 0.052866, 0.078991, 0.159482, 0.356353", \
            "0.079096, 0.104198, 0.138101, 0.193216, 0.360061", \
            "0.14746, 0.19447, 0.25688, 0.33844, 0.45927" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00407984, 0.00423617, 0.00431147, 0.00434419, 0.00435899", \
            "0.00384623, 0.00399486, 0.00415228, 0.00426168, 0.00432108", \
            "0.00382742, 0.00387819, 0.00398542, 0.00412506, 0.00423954", \
            "0.00406717, 0.00400581, 0.00398488, 0.00403056, 0.00413359", \
            "0.00490878, 0.00467366, 0.0044455, 0.00426924, 0.00418824" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "-0.000336692, -0.00019197, -0.000128744, -0.000101899, -8.95702e-05", \
            "-0.0005984, -0.000428894, -0.000271736, -0.00017427, -0.000124283", \
            "-0.000636438, -0.000570452, -0.00044077, -0.000295909, -0.000192054", \
            "-0.000386435, -0.000444797, -0.000455928, -0.000390944, -0.000281693", \
            "0.000491575, 0.000263884, 3.28135e-05, -0.000144109, -0.000215219" \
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
  cell (eph_cmlbias) {
    area : 355.622;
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
    pin (VBN) {
      direction : output;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}

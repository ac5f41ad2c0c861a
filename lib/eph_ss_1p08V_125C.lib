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
            "0.00409232, 0.00424815, 0.00432664, 0.00436295, 0.00437841", \
            "0.00385821, 0.00400076, 0.00415652, 0.00426628, 0.00432601", \
            "0.00382977, 0.00388059, 0.00398687, 0.00412633, 0.00424055", \
            "0.00406821, 0.00400609, 0.0039847, 0.00403059, 0.00413325", \
            "0.00490911, 0.00467341, 0.00444478, 0.00426823, 0.0041871" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "-0.000335651, -0.000191749, -0.000119886, -8.69716e-05, -7.26138e-05", \
            "-0.000595983, -0.00042909, -0.000270519, -0.000170793, -0.000120081", \
            "-0.000639424, -0.0005719, -0.000440447, -0.000294897, -0.000191161", \
            "-0.000388314, -0.000446215, -0.00045682, -0.000391112, -0.000282087", \
            "0.000489828, 0.000262481, 3.17328e-05, -0.000145174, -0.000216456" \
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
  cell (eph_c2m_x1) {
    area : 206.035;
    cell_leakage_power : 1.78437e+08;
    leakage_power () {
      when : "!A";
      value : 1.78437e+08;
    }
    leakage_power () {
      when : "A";
      value : 1.78437e+08;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (VBN) {
      direction : input;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0039486;
      rise_capacitance : 0.0039486;
      fall_capacitance : 0.0039486;
      max_transition : 1;
    }
    pin (OUTP) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.07;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.04475, 0.050793, 0.063934, 0.090217, 0.13732", \
            "0.062776, 0.068318, 0.080699, 0.106642, 0.153945", \
            "0.103535, 0.108404, 0.119006, 0.14226, 0.188745", \
            "0.171412, 0.176089, 0.186182, 0.206646, 0.249604", \
            "0.270567, 0.275257, 0.285517, 0.306777, 0.348537" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.055966, 0.05999, 0.071906, 0.101718, 0.174128", \
            "0.057706, 0.062014, 0.07377, 0.102888, 0.174597", \
            "0.080314, 0.083546, 0.092135, 0.115352, 0.180263", \
            "0.120558, 0.122551, 0.12969, 0.153155, 0.204771", \
            "0.19817, 0.19897, 0.2018, 0.2133, 0.26101" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.151623, 0.15562, 0.164142, 0.181388, 0.217143", \
            "0.168708, 0.172702, 0.181231, 0.198481, 0.234236", \
            "0.212954, 0.216941, 0.225439, 0.242574, 0.278182", \
            "0.315797, 0.319662, 0.327749, 0.343903, 0.377633", \
            "0.476947, 0.480927, 0.489407, 0.506457, 0.540797" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.034812, 0.036734, 0.042793, 0.062532, 0.13619", \
            "0.034799, 0.036721, 0.042786, 0.062511, 0.136144", \
            "0.034738, 0.036641, 0.042739, 0.062455, 0.135778", \
            "0.036047, 0.037839, 0.043377, 0.061295, 0.130327", \
            "0.05226, 0.0538, 0.059, 0.07526, 0.12989" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "-0.00161282, -0.00330343, -0.00727123, -0.016641, -0.0388368", \
            "-0.00172631, -0.00342866, -0.00740717, -0.0167778, -0.0389887", \
            "-0.00285733, -0.00451731, -0.00843284, -0.0177234, -0.0398589", \
            "-0.00702359, -0.00850699, -0.0120863, -0.0209068, -0.0426483", \
            "-0.0133701, -0.014595, -0.0177133, -0.0259249, -0.0472315" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00809557, 0.00608891, 0.00151021, -0.00882851, -0.0319734", \
            "0.00798423, 0.00598041, 0.00140181, -0.00893691, -0.0320885", \
            "0.0078346, 0.00583532, 0.00126253, -0.00906937, -0.0322179", \
            "0.00753366, 0.00555306, 0.00101532, -0.00926887, -0.0323772", \
            "0.00641007, 0.00451878, 0.00014706, -0.0098977, -0.0328013" \
          );
        }
      }
    }
    pin (OUTN) {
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
            "0.13326, 0.137598, 0.147133, 0.169634, 0.220537", \
            "0.150391, 0.154719, 0.164243, 0.186703, 0.237594", \
            "0.19513, 0.199441, 0.208939, 0.231273, 0.281946", \
            "0.295978, 0.30021, 0.309354, 0.329922, 0.380062", \
            "0.445567, 0.449857, 0.459067, 0.477937, 0.522847" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.059286, 0.066984, 0.086042, 0.114177, 0.18693", \
            "0.059297, 0.066987, 0.086103, 0.114242, 0.186968", \
            "0.058828, 0.066556, 0.08587, 0.114206, 0.187043", \
            "0.063402, 0.069413, 0.088966, 0.118542, 0.188875", \
            "0.08446, 0.08687, 0.09718, 0.13279, 0.19632" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.175227, 0.178632, 0.18512, 0.196359, 0.219084", \
            "0.193029, 0.196391, 0.202845, 0.214034, 0.2367", \
            "0.237343, 0.240684, 0.247087, 0.258195, 0.280494", \
            "0.339568, 0.342904, 0.349252, 0.360207, 0.381515", \
            "0.503897, 0.507307, 0.513957, 0.525487, 0.546647" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.020847, 0.021991, 0.025863, 0.038154, 0.098463", \
            "0.020834, 0.021995, 0.025866, 0.038105, 0.098262", \
            "0.020904, 0.02202, 0.02583, 0.037802, 0.095859", \
            "0.021876, 0.02291, 0.026436, 0.037439, 0.089183", \
            "0.02758, 0.0284, 0.03143, 0.04124, 0.08367" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00809557, 0.00608891, 0.00151021, -0.00882851, -0.0319734", \
            "0.00798423, 0.00598041, 0.00140181, -0.00893691, -0.0320885", \
            "0.0078346, 0.00583532, 0.00126253, -0.00906937, -0.0322179", \
            "0.00753366, 0.00555306, 0.00101532, -0.00926887, -0.0323772", \
            "0.00641007, 0.00451878, 0.00014706, -0.0098977, -0.0328013" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "-0.00161282, -0.00330343, -0.00727123, -0.016641, -0.0388368", \
            "-0.00172631, -0.00342866, -0.00740717, -0.0167778, -0.0389887", \
            "-0.00285733, -0.00451731, -0.00843284, -0.0177234, -0.0398589", \
            "-0.00702359, -0.00850699, -0.0120863, -0.0209068, -0.0426483", \
            "-0.0133701, -0.014595, -0.0177133, -0.0259249, -0.0472315" \
          );
        }
      }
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

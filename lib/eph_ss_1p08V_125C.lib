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
  cell (eph_inv_x4) {
    area : 19.7568;
    cell_footprint : "inv";
    cell_leakage_power : 1213.55;
    leakage_power () {
      when : "!A";
      value : 527.145;
    }
    leakage_power () {
      when : "A";
      value : 1899.95;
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
      capacitance : 0.0124137;
      rise_capacitance : 0.0124144;
      fall_capacitance : 0.0124131;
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
            "0.017307, 0.021694, 0.030979, 0.050882, 0.094292", \
            "0.032976, 0.038645, 0.048182, 0.068235, 0.112007", \
            "0.052808, 0.064157, 0.083224, 0.112165, 0.157173", \
            "0.076032, 0.095866, 0.130309, 0.183726, 0.26005", \
            "0.100687, 0.131917, 0.187757, 0.278107, 0.412067" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.010674, 0.016025, 0.028387, 0.056171, 0.117933", \
            "0.017601, 0.020591, 0.030025, 0.056178, 0.117934", \
            "0.037008, 0.043218, 0.053765, 0.071463, 0.121388", \
            "0.070354, 0.082279, 0.102047, 0.131511, 0.174571", \
            "0.127827, 0.147984, 0.183, 0.23673, 0.31162" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.01613, 0.019865, 0.027729, 0.044592, 0.081437", \
            "0.031757, 0.036924, 0.045518, 0.062591, 0.099763", \
            "0.052802, 0.063149, 0.080547, 0.10692, 0.146292", \
            "0.080412, 0.098806, 0.130546, 0.179469, 0.249127", \
            "0.115787, 0.145387, 0.197877, 0.281827, 0.404977" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.008457, 0.012778, 0.022605, 0.044741, 0.093964", \
            "0.015093, 0.01757, 0.024577, 0.044743, 0.093965", \
            "0.033497, 0.038765, 0.047533, 0.061361, 0.098629", \
            "0.066355, 0.076833, 0.09378, 0.118504, 0.15377", \
            "0.123994, 0.142623, 0.17398, 0.22045, 0.28354" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0118943, 0.0122058, 0.0125842, 0.0128985, 0.013119", \
            "0.011358, 0.0115029, 0.0117763, 0.0121871, 0.0125921", \
            "0.0115105, 0.0115083, 0.0115627, 0.0117464, 0.0120829", \
            "0.0127265, 0.0125462, 0.0123197, 0.0121205, 0.0120536", \
            "0.0164826, 0.0160168, 0.0153257, 0.0144933, 0.013668" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "-0.00221026, -0.00183699, -0.00147219, -0.00120692, -0.00102771", \
            "-0.00286734, -0.00265844, -0.00230582, -0.00185949, -0.00148061", \
            "-0.00270509, -0.00268849, -0.00259951, -0.00235417, -0.00196477", \
            "-0.00142441, -0.00159141, -0.00180757, -0.0019942, -0.00202372", \
            "0.0024454, 0.00202154, 0.00136589, 0.000537, -0.000307634" \
          );
        }
      }
    }
  }
  cell (eph_buf_x2) {
    area : 16.9344;
    cell_footprint : "buf";
    cell_leakage_power : 910.231;
    leakage_power () {
      when : "!A";
      value : 1081.89;
    }
    leakage_power () {
      when : "A";
      value : 738.572;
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
      capacitance : 0.00321582;
      rise_capacitance : 0.00321566;
      fall_capacitance : 0.00321599;
      max_transition : 1;
    }
    pin (X) {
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
            "0.070487, 0.08118, 0.101025, 0.141274, 0.22815", \
            "0.088383, 0.098995, 0.118736, 0.159046, 0.246027", \
            "0.133747, 0.144233, 0.163788, 0.204056, 0.291236", \
            "0.213515, 0.227164, 0.249005, 0.289553, 0.376279", \
            "0.325187, 0.344667, 0.373857, 0.418657, 0.504917" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.021826, 0.031397, 0.054439, 0.108818, 0.231912", \
            "0.021855, 0.031445, 0.054466, 0.108828, 0.231917", \
            "0.023445, 0.032375, 0.054826, 0.108892, 0.23192", \
            "0.037573, 0.04495, 0.063134, 0.112391, 0.232767", \
            "0.06337, 0.07177, 0.08742, 0.12713, 0.23874" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.078814, 0.089974, 0.109245, 0.145213, 0.219801", \
            "0.096069, 0.107141, 0.126375, 0.162411, 0.237051", \
            "0.140308, 0.151232, 0.170412, 0.206576, 0.281422", \
            "0.218669, 0.232218, 0.25392, 0.291561, 0.36671", \
            "0.323227, 0.341637, 0.369697, 0.412527, 0.489137" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.023943, 0.032349, 0.050908, 0.093261, 0.190167", \
            "0.023976, 0.032402, 0.050944, 0.093268, 0.19017", \
            "0.025013, 0.033146, 0.051385, 0.09341, 0.190187", \
            "0.038837, 0.045693, 0.06106, 0.099077, 0.192129", \
            "0.06483, 0.07212, 0.08568, 0.11721, 0.20196" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00629786, 0.00653274, 0.00682029, 0.00701587, 0.00710089", \
            "0.0061313, 0.00633602, 0.00658839, 0.00680473, 0.00692228", \
            "0.00595083, 0.00608051, 0.00627361, 0.00649573, 0.00668115", \
            "0.00608548, 0.00613549, 0.00625486, 0.00643695, 0.00664037", \
            "0.00701054, 0.00692466, 0.00692897, 0.00702481, 0.00718907" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0102973, 0.0105347, 0.0108092, 0.0109868, 0.0110708", \
            "0.0101137, 0.0103269, 0.0105887, 0.010788, 0.0108854", \
            "0.00994765, 0.0100851, 0.010299, 0.010532, 0.0107014", \
            "0.0101, 0.0101398, 0.0102687, 0.010473, 0.0106841", \
            "0.0110448, 0.0109215, 0.0109092, 0.0110147, 0.0111979" \
          );
        }
      }
    }
  }
  cell (eph_tap) {
    area : 5.6448;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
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
    cell_leakage_power : 2.95006e+08;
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
  cell (eph_c2m_x1) {
    area : 222.97;
    dont_use : true;
    cell_leakage_power : 1.7141e+08;
    leakage_power () {
      when : "!A";
      value : 1.7141e+08;
    }
    leakage_power () {
      when : "A";
      value : 1.71411e+08;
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
      capacitance : 0.00635094;
      rise_capacitance : 0.00635094;
      fall_capacitance : 0.00635094;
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
            "0.157251, 0.161935, 0.172826, 0.198053, 0.241405", \
            "0.17497, 0.17966, 0.190537, 0.21576, 0.259106", \
            "0.219588, 0.224273, 0.235165, 0.260363, 0.303685", \
            "0.310925, 0.315496, 0.326, 0.351101, 0.394457", \
            "0.448677, 0.453047, 0.462647, 0.486727, 0.531277" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.046759, 0.05049, 0.060179, 0.090724, 0.172729", \
            "0.04682, 0.050501, 0.060213, 0.090742, 0.172746", \
            "0.046814, 0.050541, 0.060231, 0.090767, 0.172778", \
            "0.047409, 0.051508, 0.061274, 0.091391, 0.173327", \
            "0.04551, 0.05445, 0.06562, 0.09391, 0.17519" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.154889, 0.159878, 0.169598, 0.188008, 0.227133", \
            "0.172156, 0.177141, 0.186853, 0.205261, 0.244382", \
            "0.216499, 0.221403, 0.230955, 0.249162, 0.288192", \
            "0.308746, 0.313684, 0.323425, 0.341959, 0.380891", \
            "0.442997, 0.448217, 0.458907, 0.479487, 0.519667" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.021456, 0.025058, 0.03562, 0.065445, 0.158008", \
            "0.021416, 0.025026, 0.0356, 0.065421, 0.157986", \
            "0.020448, 0.024066, 0.03469, 0.06468, 0.157562", \
            "0.021018, 0.024855, 0.035734, 0.065051, 0.156543", \
            "0.02533, 0.03023, 0.04263, 0.07132, 0.15529" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0153395, 0.0133024, 0.00864306, -0.00184761, -0.025152", \
            "0.0151921, 0.0131506, 0.00848617, -0.00200739, -0.0253164", \
            "0.0149916, 0.0129478, 0.00828013, -0.00221848, -0.0255323", \
            "0.0149929, 0.0129493, 0.00828214, -0.00221256, -0.0255205", \
            "0.0157037, 0.0136633, 0.00900201, -0.00148097, -0.0247786" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0197195, 0.0176828, 0.0130247, 0.00254968, -0.020735", \
            "0.019548, 0.0175121, 0.0128556, 0.00238032, -0.0209053", \
            "0.0193131, 0.0172786, 0.0126272, 0.00215877, -0.0211221", \
            "0.0192893, 0.0172573, 0.0126124, 0.00215476, -0.0211165", \
            "0.0200629, 0.0180344, 0.0133969, 0.0029506, -0.0203121" \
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
            "0.152934, 0.156586, 0.165147, 0.187525, 0.234196", \
            "0.170208, 0.173859, 0.182414, 0.20479, 0.251448", \
            "0.214335, 0.217892, 0.226334, 0.248488, 0.295049", \
            "0.308496, 0.311956, 0.319942, 0.340575, 0.38769", \
            "0.447317, 0.451017, 0.458947, 0.477327, 0.524807" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.049148, 0.057042, 0.071189, 0.097571, 0.177601", \
            "0.049118, 0.057021, 0.071175, 0.097586, 0.177608", \
            "0.04994, 0.057643, 0.071552, 0.097745, 0.177672", \
            "0.053866, 0.060296, 0.075713, 0.100842, 0.179057", \
            "0.06275, 0.06596, 0.07915, 0.1112, 0.1837" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.158758, 0.163565, 0.173308, 0.191734, 0.231532", \
            "0.176412, 0.181225, 0.19098, 0.209423, 0.249214", \
            "0.220917, 0.225731, 0.235498, 0.25395, 0.29373", \
            "0.312165, 0.316903, 0.326526, 0.344846, 0.384275", \
            "0.450427, 0.454987, 0.464327, 0.482437, 0.520877" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.030154, 0.032517, 0.040358, 0.068793, 0.160181", \
            "0.030347, 0.032693, 0.040505, 0.068884, 0.160206", \
            "0.030664, 0.032979, 0.040712, 0.068984, 0.160225", \
            "0.030226, 0.032655, 0.040477, 0.068146, 0.15945", \
            "0.03109, 0.03362, 0.04136, 0.06694, 0.15708" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0197195, 0.0176828, 0.0130247, 0.00254968, -0.020735", \
            "0.019548, 0.0175121, 0.0128556, 0.00238032, -0.0209053", \
            "0.0193131, 0.0172786, 0.0126272, 0.00215877, -0.0211221", \
            "0.0192893, 0.0172573, 0.0126124, 0.00215476, -0.0211165", \
            "0.0200629, 0.0180344, 0.0133969, 0.0029506, -0.0203121" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0153395, 0.0133024, 0.00864306, -0.00184761, -0.025152", \
            "0.0151921, 0.0131506, 0.00848617, -0.00200739, -0.0253164", \
            "0.0149916, 0.0129478, 0.00828013, -0.00221848, -0.0255323", \
            "0.0149929, 0.0129493, 0.00828214, -0.00221256, -0.0255205", \
            "0.0157037, 0.0136633, 0.00900201, -0.00148097, -0.0247786" \
          );
        }
      }
    }
  }
  cell (eph_m2c_x1) {
    area : 222.97;
    dont_use : true;
    cell_leakage_power : 1.7038e+08;
    leakage_power () {
      when : "!INP&INN";
      value : 1.7038e+08;
    }
    leakage_power () {
      when : "INP&!INN";
      value : 1.7038e+08;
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
    pin (INP) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0172628;
      rise_capacitance : 0.0172517;
      fall_capacitance : 0.0172738;
      max_transition : 1;
    }
    pin (INN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0172032;
      rise_capacitance : 0.017193;
      fall_capacitance : 0.0172133;
      max_transition : 1;
    }
    pin (Z) {
      direction : output;
      function : "INP";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.07;
      timing () {
        related_pin : "INP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.241747, 0.263262, 0.301344, 0.380408, 0.553471", \
            "0.248508, 0.270033, 0.308114, 0.387173, 0.560238", \
            "0.283198, 0.304769, 0.342841, 0.421871, 0.594954", \
            "0.384453, 0.406636, 0.444875, 0.523836, 0.696937", \
            "0.582297, 0.610047, 0.652177, 0.731707, 0.904537" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.038374, 0.055647, 0.099472, 0.207251, 0.453262", \
            "0.038416, 0.055678, 0.099489, 0.207257, 0.453262", \
            "0.038638, 0.055856, 0.099568, 0.207271, 0.453264", \
            "0.041444, 0.057858, 0.100487, 0.207492, 0.453286", \
            "0.0581, 0.0734, 0.11029, 0.21125, 0.45436" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.227904, 0.249011, 0.28421, 0.352549, 0.499834", \
            "0.231198, 0.252312, 0.287513, 0.355848, 0.503133", \
            "0.247492, 0.268635, 0.303836, 0.372176, 0.519477", \
            "0.280283, 0.303173, 0.339625, 0.408293, 0.555449", \
            "0.286037, 0.313437, 0.354347, 0.425027, 0.572417" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.03813, 0.052896, 0.087002, 0.170718, 0.365789", \
            "0.038171, 0.052928, 0.087018, 0.170722, 0.36579", \
            "0.03843, 0.053138, 0.08711, 0.170745, 0.365793", \
            "0.044642, 0.058631, 0.090646, 0.172002, 0.365953", \
            "0.05876, 0.07313, 0.10254, 0.17855, 0.36888" \
          );
        }
      }
      internal_power () {
        related_pin : "INP";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00840193, 0.00845755, 0.00850662, 0.0084966, 0.00844556", \
            "0.00841915, 0.00847143, 0.00851428, 0.0085002, 0.00844578", \
            "0.00875178, 0.00878332, 0.00879528, 0.00873604, 0.00864556", \
            "0.0101578, 0.0101153, 0.010009, 0.00979996, 0.00960196", \
            "0.0139002, 0.0136989, 0.0133478, 0.012833, 0.0124125" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00816493, 0.00823449, 0.008288, 0.00823984, 0.00813681", \
            "0.00818768, 0.0082536, 0.00830198, 0.00824953, 0.00814362", \
            "0.00852251, 0.00856654, 0.00858353, 0.00849134, 0.00835034", \
            "0.00992783, 0.00988949, 0.00978836, 0.00956074, 0.00932015", \
            "0.0136346, 0.0134312, 0.0130852, 0.0125669, 0.0121247" \
          );
        }
      }
      timing () {
        related_pin : "INN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.241747, 0.263262, 0.301344, 0.380408, 0.553471", \
            "0.248508, 0.270033, 0.308114, 0.387173, 0.560238", \
            "0.283198, 0.304769, 0.342841, 0.421871, 0.594954", \
            "0.384453, 0.406636, 0.444875, 0.523836, 0.696937", \
            "0.582297, 0.610047, 0.652177, 0.731707, 0.904537" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.038374, 0.055647, 0.099472, 0.207251, 0.453262", \
            "0.038416, 0.055678, 0.099489, 0.207257, 0.453262", \
            "0.038638, 0.055856, 0.099568, 0.207271, 0.453264", \
            "0.041444, 0.057858, 0.100487, 0.207492, 0.453286", \
            "0.0581, 0.0734, 0.11029, 0.21125, 0.45436" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.227904, 0.249011, 0.28421, 0.352549, 0.499834", \
            "0.231198, 0.252312, 0.287513, 0.355848, 0.503133", \
            "0.247492, 0.268635, 0.303836, 0.372176, 0.519477", \
            "0.280283, 0.303173, 0.339625, 0.408293, 0.555449", \
            "0.286037, 0.313437, 0.354347, 0.425027, 0.572417" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.03813, 0.052896, 0.087002, 0.170718, 0.365789", \
            "0.038171, 0.052928, 0.087018, 0.170722, 0.36579", \
            "0.03843, 0.053138, 0.08711, 0.170745, 0.365793", \
            "0.044642, 0.058631, 0.090646, 0.172002, 0.365953", \
            "0.05876, 0.07313, 0.10254, 0.17855, 0.36888" \
          );
        }
      }
      internal_power () {
        related_pin : "INN";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00840193, 0.00845755, 0.00850662, 0.0084966, 0.00844556", \
            "0.00841915, 0.00847143, 0.00851428, 0.0085002, 0.00844578", \
            "0.00875178, 0.00878332, 0.00879528, 0.00873604, 0.00864556", \
            "0.0101578, 0.0101153, 0.010009, 0.00979996, 0.00960196", \
            "0.0139002, 0.0136989, 0.0133478, 0.012833, 0.0124125" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00816493, 0.00823449, 0.008288, 0.00823984, 0.00813681", \
            "0.00818768, 0.0082536, 0.00830198, 0.00824953, 0.00814362", \
            "0.00852251, 0.00856654, 0.00858353, 0.00849134, 0.00835034", \
            "0.00992783, 0.00988949, 0.00978836, 0.00956074, 0.00932015", \
            "0.0136346, 0.0134312, 0.0130852, 0.0125669, 0.0121247" \
          );
        }
      }
    }
  }
  cell (eph_m2c_x2) {
    area : 231.437;
    dont_use : true;
    cell_leakage_power : 1.70408e+08;
    leakage_power () {
      when : "!INP&INN";
      value : 1.70433e+08;
    }
    leakage_power () {
      when : "INP&!INN";
      value : 1.70383e+08;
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
    pin (INP) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0172807;
      rise_capacitance : 0.0172684;
      fall_capacitance : 0.017293;
      max_transition : 1;
    }
    pin (INN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0171908;
      rise_capacitance : 0.0171827;
      fall_capacitance : 0.0171989;
      max_transition : 1;
    }
    pin (Z) {
      direction : output;
      function : "INP";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.07;
      timing () {
        related_pin : "INP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.272407, 0.281391, 0.296828, 0.322291, 0.368408", \
            "0.277948, 0.286937, 0.302375, 0.327843, 0.373963", \
            "0.310433, 0.31944, 0.334909, 0.360393, 0.406508", \
            "0.411267, 0.420487, 0.436265, 0.462021, 0.508188", \
            "0.620337, 0.631807, 0.651367, 0.681727, 0.730617" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.041244, 0.046, 0.055708, 0.077395, 0.13179", \
            "0.041285, 0.046029, 0.05574, 0.077423, 0.131801", \
            "0.041432, 0.046199, 0.055867, 0.077511, 0.131842", \
            "0.043419, 0.048092, 0.05754, 0.078701, 0.13238", \
            "0.06052, 0.06559, 0.07508, 0.09378, 0.14119" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.250011, 0.258579, 0.273442, 0.297823, 0.339821", \
            "0.253059, 0.261628, 0.276493, 0.300877, 0.342873", \
            "0.269097, 0.277682, 0.292563, 0.316958, 0.358956", \
            "0.307969, 0.31719, 0.333006, 0.358385, 0.400889", \
            "0.327407, 0.338497, 0.357547, 0.387437, 0.434107" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.041185, 0.045681, 0.054527, 0.072757, 0.11511", \
            "0.041204, 0.04571, 0.054553, 0.072779, 0.115119", \
            "0.0414, 0.045882, 0.054697, 0.072884, 0.115171", \
            "0.047055, 0.051398, 0.059773, 0.076819, 0.117258", \
            "0.06291, 0.0678, 0.0769, 0.09363, 0.13025" \
          );
        }
      }
      internal_power () {
        related_pin : "INP";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0178587, 0.0179159, 0.0179316, 0.0180096, 0.0181887", \
            "0.0179087, 0.0179287, 0.0179373, 0.0180111, 0.0181849", \
            "0.0182938, 0.0182659, 0.0182422, 0.0182698, 0.0183961", \
            "0.0199569, 0.0198338, 0.0196754, 0.0195097, 0.0194648", \
            "0.0246528, 0.0242815, 0.0237621, 0.023158, 0.0227678" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0158164, 0.0157805, 0.0157905, 0.0158991, 0.0161307", \
            "0.015834, 0.0157945, 0.0157999, 0.0159028, 0.0161325", \
            "0.0161511, 0.0160857, 0.0160586, 0.0161133, 0.0163035", \
            "0.0177058, 0.0175271, 0.0173256, 0.0171596, 0.0171895", \
            "0.0221013, 0.0216754, 0.0210928, 0.0204835, 0.0201857" \
          );
        }
      }
      timing () {
        related_pin : "INN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.272407, 0.281391, 0.296828, 0.322291, 0.368408", \
            "0.277948, 0.286937, 0.302375, 0.327843, 0.373963", \
            "0.310433, 0.31944, 0.334909, 0.360393, 0.406508", \
            "0.411267, 0.420487, 0.436265, 0.462021, 0.508188", \
            "0.620337, 0.631807, 0.651367, 0.681727, 0.730617" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.041244, 0.046, 0.055708, 0.077395, 0.13179", \
            "0.041285, 0.046029, 0.05574, 0.077423, 0.131801", \
            "0.041432, 0.046199, 0.055867, 0.077511, 0.131842", \
            "0.043419, 0.048092, 0.05754, 0.078701, 0.13238", \
            "0.06052, 0.06559, 0.07508, 0.09378, 0.14119" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.250011, 0.258579, 0.273442, 0.297823, 0.339821", \
            "0.253059, 0.261628, 0.276493, 0.300877, 0.342873", \
            "0.269097, 0.277682, 0.292563, 0.316958, 0.358956", \
            "0.307969, 0.31719, 0.333006, 0.358385, 0.400889", \
            "0.327407, 0.338497, 0.357547, 0.387437, 0.434107" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.041185, 0.045681, 0.054527, 0.072757, 0.11511", \
            "0.041204, 0.04571, 0.054553, 0.072779, 0.115119", \
            "0.0414, 0.045882, 0.054697, 0.072884, 0.115171", \
            "0.047055, 0.051398, 0.059773, 0.076819, 0.117258", \
            "0.06291, 0.0678, 0.0769, 0.09363, 0.13025" \
          );
        }
      }
      internal_power () {
        related_pin : "INN";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0178587, 0.0179159, 0.0179316, 0.0180096, 0.0181887", \
            "0.0179087, 0.0179287, 0.0179373, 0.0180111, 0.0181849", \
            "0.0182938, 0.0182659, 0.0182422, 0.0182698, 0.0183961", \
            "0.0199569, 0.0198338, 0.0196754, 0.0195097, 0.0194648", \
            "0.0246528, 0.0242815, 0.0237621, 0.023158, 0.0227678" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0158164, 0.0157805, 0.0157905, 0.0158991, 0.0161307", \
            "0.015834, 0.0157945, 0.0157999, 0.0159028, 0.0161325", \
            "0.0161511, 0.0160857, 0.0160586, 0.0161133, 0.0163035", \
            "0.0177058, 0.0175271, 0.0173256, 0.0171596, 0.0171895", \
            "0.0221013, 0.0216754, 0.0210928, 0.0204835, 0.0201857" \
          );
        }
      }
    }
  }
  cell (eph_tie) {
    area : 16.9344;
    cell_leakage_power : 12.5203;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.07;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.07;
    }
  }
  cell (eph_fill) {
    area : 2.8224;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (eph_fill_2) {
    area : 5.6448;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (eph_fill_4) {
    area : 11.2896;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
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

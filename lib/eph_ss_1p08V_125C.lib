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
  cell (eph_c2m_x1) {
    area : 197.568;
    cell_leakage_power : 1.77239e+08;
    leakage_power () {
      when : "!A";
      value : 1.77239e+08;
    }
    leakage_power () {
      when : "A";
      value : 1.77239e+08;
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
      capacitance : 0.00394861;
      rise_capacitance : 0.00394861;
      fall_capacitance : 0.00394861;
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
            "0.046791, 0.052694, 0.065568, 0.091089, 0.137013", \
            "0.064636, 0.070099, 0.082298, 0.107548, 0.153652", \
            "0.105252, 0.110022, 0.12046, 0.143395, 0.188718", \
            "0.17313, 0.177745, 0.187698, 0.20793, 0.250542", \
            "0.272747, 0.277387, 0.287547, 0.308617, 0.350107" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.054374, 0.058974, 0.071007, 0.100625, 0.181073", \
            "0.0561, 0.060947, 0.072819, 0.101749, 0.181511", \
            "0.078835, 0.082306, 0.090954, 0.113981, 0.186835", \
            "0.120623, 0.122754, 0.129921, 0.152181, 0.208695", \
            "0.19826, 0.19915, 0.20212, 0.21365, 0.26054" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.158373, 0.162382, 0.170924, 0.18836, 0.22484", \
            "0.175455, 0.179456, 0.187999, 0.205438, 0.241911", \
            "0.219594, 0.223583, 0.23208, 0.249397, 0.285726", \
            "0.322349, 0.3262, 0.334279, 0.350501, 0.385025", \
            "0.485397, 0.489357, 0.497817, 0.514897, 0.549727" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.037463, 0.039878, 0.046834, 0.068295, 0.143462", \
            "0.037455, 0.039854, 0.046821, 0.068275, 0.143412", \
            "0.037403, 0.039803, 0.046786, 0.068207, 0.143046", \
            "0.038194, 0.040339, 0.046717, 0.066466, 0.137835", \
            "0.05437, 0.05632, 0.06224, 0.07992, 0.13673" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "-0.00191095, -0.00357728, -0.00748779, -0.0167624, -0.0388646", \
            "-0.00203365, -0.00370908, -0.00762843, -0.0169036, -0.0390152", \
            "-0.00317367, -0.00480551, -0.00866104, -0.0178576, -0.0399012", \
            "-0.00737211, -0.00882664, -0.0123452, -0.0210687, -0.0427216", \
            "-0.013845, -0.0150363, -0.0180876, -0.0261939, -0.0474068" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00860444, 0.00659249, 0.00200759, -0.00834441, -0.0315071", \
            "0.00849231, 0.00648359, 0.00189833, -0.00845562, -0.0316232", \
            "0.00833148, 0.00632909, 0.00174866, -0.00859904, -0.0317637", \
            "0.00803098, 0.00604668, 0.00149874, -0.00880303, -0.0319306", \
            "0.00689395, 0.00499942, 0.000619294, -0.0094419, -0.0323628" \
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
            "0.14288, 0.147207, 0.157072, 0.180624, 0.231306", \
            "0.160009, 0.164323, 0.17417, 0.197679, 0.248341", \
            "0.204626, 0.208919, 0.218701, 0.242031, 0.292514", \
            "0.305641, 0.309736, 0.318904, 0.340412, 0.390827", \
            "0.456927, 0.461027, 0.469987, 0.489017, 0.534957" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.077003, 0.083628, 0.097087, 0.12263, 0.195293", \
            "0.076995, 0.083657, 0.097122, 0.122686, 0.195333", \
            "0.076485, 0.083257, 0.096936, 0.122708, 0.195432", \
            "0.079411, 0.086614, 0.101591, 0.126766, 0.19717", \
            "0.09185, 0.09561, 0.10889, 0.14183, 0.20431" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.184548, 0.18789, 0.194367, 0.206117, 0.230209", \
            "0.202353, 0.205633, 0.212089, 0.223785, 0.247814", \
            "0.246635, 0.249912, 0.25632, 0.26792, 0.291594", \
            "0.349208, 0.35247, 0.358796, 0.370167, 0.392874", \
            "0.515647, 0.518967, 0.525577, 0.537437, 0.559877" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.022961, 0.02434, 0.028537, 0.041899, 0.105574", \
            "0.02296, 0.024343, 0.028526, 0.041864, 0.105385", \
            "0.023028, 0.024361, 0.028497, 0.041555, 0.103196", \
            "0.023932, 0.025177, 0.029022, 0.041062, 0.096675", \
            "0.02958, 0.03064, 0.03405, 0.04472, 0.09047" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00860444, 0.00659249, 0.00200759, -0.00834441, -0.0315071", \
            "0.00849231, 0.00648359, 0.00189833, -0.00845562, -0.0316232", \
            "0.00833148, 0.00632909, 0.00174866, -0.00859904, -0.0317637", \
            "0.00803098, 0.00604668, 0.00149874, -0.00880303, -0.0319306", \
            "0.00689395, 0.00499942, 0.000619294, -0.0094419, -0.0323628" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "-0.00191095, -0.00357728, -0.00748779, -0.0167624, -0.0388646", \
            "-0.00203365, -0.00370908, -0.00762843, -0.0169036, -0.0390152", \
            "-0.00317367, -0.00480551, -0.00866104, -0.0178576, -0.0399012", \
            "-0.00737211, -0.00882664, -0.0123452, -0.0210687, -0.0427216", \
            "-0.013845, -0.0150363, -0.0180876, -0.0261939, -0.0474068" \
          );
        }
      }
    }
  }
  cell (eph_m2c_x1) {
    area : 200.39;
    cell_leakage_power : 1.70215e+08;
    leakage_power () {
      when : "!INP&INN";
      value : 1.66654e+08;
    }
    leakage_power () {
      when : "INP&!INN";
      value : 1.73776e+08;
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
      capacitance : 0.00896885;
      rise_capacitance : 0.0089731;
      fall_capacitance : 0.0089646;
      max_transition : 1;
    }
    pin (INN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0239106;
      rise_capacitance : 0.0239076;
      fall_capacitance : 0.0239136;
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
            "0.217628, 0.238334, 0.276006, 0.355024, 0.52815", \
            "0.225714, 0.24642, 0.28408, 0.363091, 0.536222", \
            "0.262627, 0.28338, 0.321016, 0.399997, 0.573158", \
            "0.36424, 0.385631, 0.423404, 0.502316, 0.675507", \
            "0.556597, 0.583067, 0.624107, 0.703427, 0.876447" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.035395, 0.053171, 0.098109, 0.206756, 0.453153", \
            "0.035455, 0.053208, 0.098127, 0.206758, 0.453153", \
            "0.035646, 0.053358, 0.098191, 0.206768, 0.453149", \
            "0.038872, 0.055553, 0.099124, 0.206973, 0.453162", \
            "0.05426, 0.06954, 0.10762, 0.21026, 0.45417" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.203783, 0.22356, 0.257569, 0.325374, 0.472582", \
            "0.206913, 0.226702, 0.260714, 0.328511, 0.475715", \
            "0.222801, 0.242618, 0.276632, 0.344439, 0.491668", \
            "0.249723, 0.271428, 0.306744, 0.37495, 0.522035", \
            "0.243607, 0.269447, 0.308597, 0.378237, 0.525567" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.034037, 0.04877, 0.08368, 0.168663, 0.364432", \
            "0.034078, 0.048794, 0.083694, 0.168665, 0.364431", \
            "0.034415, 0.049047, 0.083799, 0.168686, 0.364431", \
            "0.040969, 0.054855, 0.087488, 0.170075, 0.364657", \
            "0.0539, 0.06787, 0.09763, 0.17542, 0.36728" \
          );
        }
      }
      internal_power () {
        related_pin : "INP";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0168142, 0.0179605, 0.0203425, 0.0248295, 0.0323499", \
            "0.0169602, 0.0181018, 0.02047, 0.0249244, 0.0323996", \
            "0.0175963, 0.0187162, 0.0210276, 0.0253724, 0.0327175", \
            "0.0194207, 0.0204478, 0.022591, 0.0266556, 0.0337067", \
            "0.0236687, 0.0244841, 0.0262486, 0.0297302, 0.0362254" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "-0.00329112, -0.00422654, -0.00635933, -0.0106996, -0.0181951", \
            "-0.00339076, -0.00432815, -0.00645904, -0.0107809, -0.0182409", \
            "-0.0033894, -0.00434593, -0.00649271, -0.0107981, -0.0182093", \
            "-0.00265877, -0.0036916, -0.00591245, -0.0102352, -0.0175829", \
            "-0.000405094, -0.0015496, -0.00389477, -0.00825732, -0.0155059" \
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
            "0.217628, 0.238334, 0.276006, 0.355024, 0.52815", \
            "0.225714, 0.24642, 0.28408, 0.363091, 0.536222", \
            "0.262627, 0.28338, 0.321016, 0.399997, 0.573158", \
            "0.36424, 0.385631, 0.423404, 0.502316, 0.675507", \
            "0.556597, 0.583067, 0.624107, 0.703427, 0.876447" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.035395, 0.053171, 0.098109, 0.206756, 0.453153", \
            "0.035455, 0.053208, 0.098127, 0.206758, 0.453153", \
            "0.035646, 0.053358, 0.098191, 0.206768, 0.453149", \
            "0.038872, 0.055553, 0.099124, 0.206973, 0.453162", \
            "0.05426, 0.06954, 0.10762, 0.21026, 0.45417" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.203783, 0.22356, 0.257569, 0.325374, 0.472582", \
            "0.206913, 0.226702, 0.260714, 0.328511, 0.475715", \
            "0.222801, 0.242618, 0.276632, 0.344439, 0.491668", \
            "0.249723, 0.271428, 0.306744, 0.37495, 0.522035", \
            "0.243607, 0.269447, 0.308597, 0.378237, 0.525567" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.034037, 0.04877, 0.08368, 0.168663, 0.364432", \
            "0.034078, 0.048794, 0.083694, 0.168665, 0.364431", \
            "0.034415, 0.049047, 0.083799, 0.168686, 0.364431", \
            "0.040969, 0.054855, 0.087488, 0.170075, 0.364657", \
            "0.0539, 0.06787, 0.09763, 0.17542, 0.36728" \
          );
        }
      }
      internal_power () {
        related_pin : "INN";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0168142, 0.0179605, 0.0203425, 0.0248295, 0.0323499", \
            "0.0169602, 0.0181018, 0.02047, 0.0249244, 0.0323996", \
            "0.0175963, 0.0187162, 0.0210276, 0.0253724, 0.0327175", \
            "0.0194207, 0.0204478, 0.022591, 0.0266556, 0.0337067", \
            "0.0236687, 0.0244841, 0.0262486, 0.0297302, 0.0362254" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "-0.00329112, -0.00422654, -0.00635933, -0.0106996, -0.0181951", \
            "-0.00339076, -0.00432815, -0.00645904, -0.0107809, -0.0182409", \
            "-0.0033894, -0.00434593, -0.00649271, -0.0107981, -0.0182093", \
            "-0.00265877, -0.0036916, -0.00591245, -0.0102352, -0.0175829", \
            "-0.000405094, -0.0015496, -0.00389477, -0.00825732, -0.0155059" \
          );
        }
      }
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
}

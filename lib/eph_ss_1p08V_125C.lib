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
    area : 222.97;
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
      capacitance : 0.0172675;
      rise_capacitance : 0.0172564;
      fall_capacitance : 0.0172787;
      max_transition : 1;
    }
    pin (INN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0171134;
      rise_capacitance : 0.0171034;
      fall_capacitance : 0.0171234;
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
            "0.242124, 0.263646, 0.301732, 0.380796, 0.553861", \
            "0.248833, 0.270369, 0.308453, 0.387513, 0.560578", \
            "0.283448, 0.305023, 0.343098, 0.422129, 0.595212", \
            "0.384796, 0.406978, 0.445218, 0.524179, 0.697277", \
            "0.582747, 0.610487, 0.652617, 0.732137, 0.904977" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.038391, 0.055676, 0.099483, 0.207253, 0.453262", \
            "0.038455, 0.055698, 0.099498, 0.207258, 0.453262", \
            "0.038654, 0.05587, 0.099572, 0.207273, 0.453266", \
            "0.041435, 0.057856, 0.100487, 0.207489, 0.453293", \
            "0.05807, 0.07339, 0.11028, 0.21124, 0.45436" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.229102, 0.25022, 0.285426, 0.353768, 0.501053", \
            "0.232296, 0.253422, 0.288631, 0.356969, 0.504254", \
            "0.248405, 0.269566, 0.304778, 0.373119, 0.520419", \
            "0.280958, 0.303858, 0.340317, 0.408986, 0.556142", \
            "0.286587, 0.314007, 0.354917, 0.425597, 0.572977" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.038214, 0.052953, 0.08703, 0.170726, 0.365789", \
            "0.03825, 0.052992, 0.087047, 0.170729, 0.36579", \
            "0.038516, 0.053201, 0.087142, 0.170754, 0.365793", \
            "0.044681, 0.058666, 0.090678, 0.172018, 0.365956", \
            "0.05879, 0.07314, 0.10256, 0.17856, 0.36889" \
          );
        }
      }
      internal_power () {
        related_pin : "INP";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00840802, 0.00846229, 0.00851045, 0.00849984, 0.00844771", \
            "0.00842277, 0.00847405, 0.00851644, 0.00850236, 0.00844686", \
            "0.00875178, 0.00878332, 0.00879528, 0.00873604, 0.00864556", \
            "0.010155, 0.0101134, 0.010007, 0.00979888, 0.0095998", \
            "0.0138969, 0.0136965, 0.0133453, 0.0128308, 0.0124114" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00817033, 0.00823965, 0.00829184, 0.00824406, 0.00814005", \
            "0.008192, 0.00825775, 0.00830585, 0.00825277, 0.00814578", \
            "0.00852514, 0.00856925, 0.00858569, 0.0084935, 0.0083525", \
            "0.00992891, 0.00989057, 0.00978944, 0.00956182, 0.00932123", \
            "0.0136334, 0.0134312, 0.0130837, 0.0125669, 0.0121258" \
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
            "0.242124, 0.263646, 0.301732, 0.380796, 0.553861", \
            "0.248833, 0.270369, 0.308453, 0.387513, 0.560578", \
            "0.283448, 0.305023, 0.343098, 0.422129, 0.595212", \
            "0.384796, 0.406978, 0.445218, 0.524179, 0.697277", \
            "0.582747, 0.610487, 0.652617, 0.732137, 0.904977" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.038391, 0.055676, 0.099483, 0.207253, 0.453262", \
            "0.038455, 0.055698, 0.099498, 0.207258, 0.453262", \
            "0.038654, 0.05587, 0.099572, 0.207273, 0.453266", \
            "0.041435, 0.057856, 0.100487, 0.207489, 0.453293", \
            "0.05807, 0.07339, 0.11028, 0.21124, 0.45436" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.229102, 0.25022, 0.285426, 0.353768, 0.501053", \
            "0.232296, 0.253422, 0.288631, 0.356969, 0.504254", \
            "0.248405, 0.269566, 0.304778, 0.373119, 0.520419", \
            "0.280958, 0.303858, 0.340317, 0.408986, 0.556142", \
            "0.286587, 0.314007, 0.354917, 0.425597, 0.572977" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.038214, 0.052953, 0.08703, 0.170726, 0.365789", \
            "0.03825, 0.052992, 0.087047, 0.170729, 0.36579", \
            "0.038516, 0.053201, 0.087142, 0.170754, 0.365793", \
            "0.044681, 0.058666, 0.090678, 0.172018, 0.365956", \
            "0.05879, 0.07314, 0.10256, 0.17856, 0.36889" \
          );
        }
      }
      internal_power () {
        related_pin : "INN";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00840802, 0.00846229, 0.00851045, 0.00849984, 0.00844771", \
            "0.00842277, 0.00847405, 0.00851644, 0.00850236, 0.00844686", \
            "0.00875178, 0.00878332, 0.00879528, 0.00873604, 0.00864556", \
            "0.010155, 0.0101134, 0.010007, 0.00979888, 0.0095998", \
            "0.0138969, 0.0136965, 0.0133453, 0.0128308, 0.0124114" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00817033, 0.00823965, 0.00829184, 0.00824406, 0.00814005", \
            "0.008192, 0.00825775, 0.00830585, 0.00825277, 0.00814578", \
            "0.00852514, 0.00856925, 0.00858569, 0.0084935, 0.0083525", \
            "0.00992891, 0.00989057, 0.00978944, 0.00956182, 0.00932123", \
            "0.0136334, 0.0134312, 0.0130837, 0.0125669, 0.0121258" \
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

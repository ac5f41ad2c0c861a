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
      capacitance : 0.00403577;
      rise_capacitance : 0.00403645;
      fall_capacitance : 0.00403508;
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
            "0.016833, 0.027322, 0.049882, 0.099687, 0.20989", \
            "0.031296, 0.043845, 0.066466, 0.116604, 0.22708", \
            "0.048808, 0.073086, 0.107649, 0.159688, 0.270284", \
            "0.06937, 0.110319, 0.171369, 0.257413, 0.379242", \
            "0.091517, 0.154857, 0.253137, 0.398317, 0.602277" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.011379, 0.025334, 0.057287, 0.129214, 0.289059", \
            "0.019028, 0.028353, 0.057296, 0.129216, 0.289056", \
            "0.037702, 0.052354, 0.074358, 0.132819, 0.289056", \
            "0.068709, 0.09512, 0.132601, 0.185701, 0.306922", \
            "0.122475, 0.16558, 0.2298, 0.31987, 0.44505" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.015088, 0.023426, 0.041314, 0.080911, 0.16861", \
            "0.029738, 0.040837, 0.058977, 0.098848, 0.186724", \
            "0.048757, 0.070412, 0.100858, 0.144225, 0.232172", \
            "0.073798, 0.111415, 0.166329, 0.242471, 0.346722", \
            "0.106477, 0.166317, 0.257207, 0.388407, 0.569407" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.008477, 0.018824, 0.042553, 0.095973, 0.214682", \
            "0.015616, 0.022319, 0.042807, 0.095974, 0.214684", \
            "0.033118, 0.044749, 0.061365, 0.10126, 0.214684", \
            "0.063569, 0.085491, 0.115382, 0.156455, 0.237896", \
            "0.117497, 0.15524, 0.20875, 0.28082, 0.37793" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00499078, 0.00522172, 0.00537018, 0.00544862, 0.00548809", \
            "0.00477662, 0.00489659, 0.00508382, 0.00526194, 0.00537719", \
            "0.00494221, 0.00491374, 0.00495332, 0.00507796, 0.00523406", \
            "0.00575448, 0.00552873, 0.00532367, 0.00519708, 0.0051928", \
            "0.00812532, 0.00758974, 0.00696959, 0.00635949, 0.00585967" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "-0.000638042, -0.000416263, -0.000289003, -0.000224176, -0.000189844", \
            "-0.00093278, -0.000759255, -0.000548131, -0.000383467, -0.000288882", \
            "-0.000794367, -0.000798275, -0.000715689, -0.000557559, -0.00040683", \
            "-6.31996e-06, -0.000225775, -0.000408968, -0.000491955, -0.000453517", \
            "0.00234627, 0.00179925, 0.0011711, 0.000578645, 0.000130978" \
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
    cell_leakage_power : 2.51635e+08;
    leakage_power () {
      when : "!A";
      value : 2.51635e+08;
    }
    leakage_power () {
      when : "A";
      value : 2.51635e+08;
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
      capacitance : 0.00406726;
      rise_capacitance : 0.00406726;
      fall_capacitance : 0.00406726;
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
            "0.036814, 0.043253, 0.055581, 0.075807, 0.114896", \
            "0.053093, 0.058474, 0.070085, 0.090225, 0.128942", \
            "0.07974, 0.084127, 0.093778, 0.115386, 0.155032", \
            "0.127638, 0.13205, 0.141605, 0.160588, 0.198703", \
            "0.201527, 0.205847, 0.215197, 0.234177, 0.270427" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.041959, 0.045228, 0.05495, 0.084467, 0.160222", \
            "0.047407, 0.050375, 0.058956, 0.086983, 0.161216", \
            "0.072242, 0.074708, 0.08065, 0.101026, 0.169729", \
            "0.106168, 0.107924, 0.114058, 0.133462, 0.188397", \
            "0.17338, 0.1741, 0.17652, 0.18665, 0.22849" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.107545, 0.111064, 0.118394, 0.133082, 0.1654", \
            "0.123864, 0.127371, 0.134673, 0.149341, 0.181625", \
            "0.16521, 0.168642, 0.175737, 0.190042, 0.221925", \
            "0.244267, 0.247581, 0.254386, 0.267963, 0.297662", \
            "0.353807, 0.357357, 0.364827, 0.379757, 0.410557" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.023675, 0.025962, 0.03255, 0.05381, 0.136214", \
            "0.023625, 0.025934, 0.032513, 0.053755, 0.136068", \
            "0.023312, 0.025642, 0.032255, 0.053142, 0.134778", \
            "0.02663, 0.028718, 0.034615, 0.052444, 0.124157", \
            "0.03968, 0.04177, 0.0478, 0.06491, 0.11912" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00281397, 0.000640823, -0.00445566, -0.0163943, -0.044224", \
            "0.00241261, 0.000222087, -0.0048889, -0.0168249, -0.0446467", \
            "0.000170652, -0.0019333, -0.00689039, -0.018593, -0.0462017", \
            "-0.00425997, -0.00612068, -0.0106232, -0.0216952, -0.0488025", \
            "-0.00897374, -0.0105813, -0.0146509, -0.0251761, -0.0519249" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0108401, 0.00836896, 0.00271495, -0.0100683, -0.0386784", \
            "0.0106553, 0.00818407, 0.00252874, -0.0102567, -0.0388771", \
            "0.0104647, 0.00799736, 0.00234795, -0.0104277, -0.0390416", \
            "0.00992255, 0.00750633, 0.00195443, -0.01068, -0.0391717", \
            "0.00917845, 0.00688314, 0.00155274, -0.0107725, -0.0390162" \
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
            "0.095574, 0.100158, 0.111311, 0.135017, 0.174012", \
            "0.11203, 0.116565, 0.127669, 0.151307, 0.190272", \
            "0.15395, 0.158299, 0.168996, 0.192425, 0.231281", \
            "0.226146, 0.229972, 0.238693, 0.260135, 0.30253", \
            "0.323877, 0.327757, 0.336127, 0.353807, 0.397187" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.067637, 0.070088, 0.077131, 0.100574, 0.170463", \
            "0.067595, 0.070081, 0.077181, 0.100651, 0.17055", \
            "0.068377, 0.070839, 0.077848, 0.101159, 0.171118", \
            "0.078643, 0.08141, 0.087681, 0.107273, 0.174228", \
            "0.08094, 0.08585, 0.10002, 0.12163, 0.17922" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.116853, 0.119421, 0.124347, 0.133446, 0.155117", \
            "0.133917, 0.136447, 0.141283, 0.150222, 0.171555", \
            "0.175253, 0.177753, 0.18247, 0.191062, 0.211165", \
            "0.25299, 0.255473, 0.260197, 0.268602, 0.28727", \
            "0.366237, 0.368897, 0.374067, 0.383217, 0.401807" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.013143, 0.01452, 0.018635, 0.032269, 0.108381", \
            "0.01311, 0.014491, 0.018553, 0.031914, 0.107068", \
            "0.013118, 0.014409, 0.018222, 0.030558, 0.100844", \
            "0.014642, 0.015813, 0.019245, 0.030081, 0.090659", \
            "0.02006, 0.02104, 0.02412, 0.03391, 0.08181" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0108401, 0.00836896, 0.00271495, -0.0100683, -0.0386784", \
            "0.0106553, 0.00818407, 0.00252874, -0.0102567, -0.0388771", \
            "0.0104647, 0.00799736, 0.00234795, -0.0104277, -0.0390416", \
            "0.00992255, 0.00750633, 0.00195443, -0.01068, -0.0391717", \
            "0.00917845, 0.00688314, 0.00155274, -0.0107725, -0.0390162" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00281397, 0.000640823, -0.00445566, -0.0163943, -0.044224", \
            "0.00241261, 0.000222087, -0.0048889, -0.0168249, -0.0446467", \
            "0.000170652, -0.0019333, -0.00689039, -0.018593, -0.0462017", \
            "-0.00425997, -0.00612068, -0.0106232, -0.0216952, -0.0488025", \
            "-0.00897374, -0.0105813, -0.0146509, -0.0251761, -0.0519249" \
          );
        }
      }
    }
  }
  cell (eph_m2c_x1) {
    area : 222.97;
    cell_leakage_power : 2.4523e+08;
    leakage_power () {
      when : "!INP&INN";
      value : 2.4523e+08;
    }
    leakage_power () {
      when : "INP&!INN";
      value : 2.4523e+08;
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
      capacitance : 0.0181693;
      rise_capacitance : 0.0181594;
      fall_capacitance : 0.0181792;
      max_transition : 1;
    }
    pin (INN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0180529;
      rise_capacitance : 0.0180437;
      fall_capacitance : 0.0180621;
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
            "0.150989, 0.164768, 0.189069, 0.239571, 0.350044", \
            "0.159207, 0.173012, 0.197317, 0.247809, 0.358285", \
            "0.193585, 0.207528, 0.231856, 0.282314, 0.392803", \
            "0.271349, 0.287433, 0.313005, 0.363551, 0.473893", \
            "0.397787, 0.418517, 0.448767, 0.500497, 0.610707" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.024438, 0.035519, 0.063753, 0.133445, 0.292528", \
            "0.02454, 0.035616, 0.063793, 0.133457, 0.29253", \
            "0.0252, 0.036103, 0.064048, 0.133517, 0.292539", \
            "0.032032, 0.04213, 0.067457, 0.134663, 0.29281", \
            "0.04513, 0.05632, 0.07843, 0.13945, 0.29451" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.175813, 0.190201, 0.212966, 0.254719, 0.343002", \
            "0.179813, 0.194221, 0.216994, 0.25875, 0.347033", \
            "0.198502, 0.212987, 0.235812, 0.277577, 0.365861", \
            "0.232415, 0.248922, 0.273729, 0.316428, 0.404719", \
            "0.251617, 0.271797, 0.301277, 0.347437, 0.436787" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.027371, 0.036531, 0.056288, 0.105101, 0.221712", \
            "0.027404, 0.036583, 0.056319, 0.10511, 0.221714", \
            "0.027794, 0.036906, 0.056518, 0.105183, 0.221721", \
            "0.034193, 0.043385, 0.061719, 0.107855, 0.222432", \
            "0.04575, 0.05616, 0.07422, 0.11643, 0.22703" \
          );
        }
      }
      internal_power () {
        related_pin : "INP";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0101589, 0.010206, 0.0102604, 0.0102633, 0.0102286", \
            "0.010215, 0.0102564, 0.0102999, 0.0102884, 0.010249", \
            "0.0109074, 0.0109105, 0.0108904, 0.0108029, 0.0107125", \
            "0.0135019, 0.0133651, 0.0131466, 0.0128172, 0.0125546", \
            "0.0200965, 0.0197065, 0.0191116, 0.018319, 0.0177362" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00975416, 0.00978999, 0.00983507, 0.00978871, 0.0096908", \
            "0.00984251, 0.00987497, 0.00991284, 0.00985462, 0.00974883", \
            "0.0105694, 0.010569, 0.0105527, 0.0104292, 0.0102739", \
            "0.013176, 0.0130345, 0.0128242, 0.0124808, 0.0121708", \
            "0.0197689, 0.0193534, 0.0187593, 0.0179732, 0.0173822" \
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
            "0.150989, 0.164768, 0.189069, 0.239571, 0.350044", \
            "0.159207, 0.173012, 0.197317, 0.247809, 0.358285", \
            "0.193585, 0.207528, 0.231856, 0.282314, 0.392803", \
            "0.271349, 0.287433, 0.313005, 0.363551, 0.473893", \
            "0.397787, 0.418517, 0.448767, 0.500497, 0.610707" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.024438, 0.035519, 0.063753, 0.133445, 0.292528", \
            "0.02454, 0.035616, 0.063793, 0.133457, 0.29253", \
            "0.0252, 0.036103, 0.064048, 0.133517, 0.292539", \
            "0.032032, 0.04213, 0.067457, 0.134663, 0.29281", \
            "0.04513, 0.05632, 0.07843, 0.13945, 0.29451" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.175813, 0.190201, 0.212966, 0.254719, 0.343002", \
            "0.179813, 0.194221, 0.216994, 0.25875, 0.347033", \
            "0.198502, 0.212987, 0.235812, 0.277577, 0.365861", \
            "0.232415, 0.248922, 0.273729, 0.316428, 0.404719", \
            "0.251617, 0.271797, 0.301277, 0.347437, 0.436787" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.027371, 0.036531, 0.056288, 0.105101, 0.221712", \
            "0.027404, 0.036583, 0.056319, 0.10511, 0.221714", \
            "0.027794, 0.036906, 0.056518, 0.105183, 0.221721", \
            "0.034193, 0.043385, 0.061719, 0.107855, 0.222432", \
            "0.04575, 0.05616, 0.07422, 0.11643, 0.22703" \
          );
        }
      }
      internal_power () {
        related_pin : "INN";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0101589, 0.010206, 0.0102604, 0.0102633, 0.0102286", \
            "0.010215, 0.0102564, 0.0102999, 0.0102884, 0.010249", \
            "0.0109074, 0.0109105, 0.0108904, 0.0108029, 0.0107125", \
            "0.0135019, 0.0133651, 0.0131466, 0.0128172, 0.0125546", \
            "0.0200965, 0.0197065, 0.0191116, 0.018319, 0.0177362" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00975416, 0.00978999, 0.00983507, 0.00978871, 0.0096908", \
            "0.00984251, 0.00987497, 0.00991284, 0.00985462, 0.00974883", \
            "0.0105694, 0.010569, 0.0105527, 0.0104292, 0.0102739", \
            "0.013176, 0.0130345, 0.0128242, 0.0124808, 0.0121708", \
            "0.0197689, 0.0193534, 0.0187593, 0.0179732, 0.0173822" \
          );
        }
      }
    }
  }
  cell (eph_cmlbias) {
    area : 355.622;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 4.30721e+08;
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

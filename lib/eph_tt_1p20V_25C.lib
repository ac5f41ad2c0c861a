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
    cell_leakage_power : 2.51629e+08;
    leakage_power () {
      when : "!A";
      value : 2.51629e+08;
    }
    leakage_power () {
      when : "A";
      value : 2.51629e+08;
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
      capacitance : 0.00406728;
      rise_capacitance : 0.00406728;
      fall_capacitance : 0.00406728;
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
            "0.034627, 0.041401, 0.054698, 0.075942, 0.114747", \
            "0.051292, 0.056749, 0.069072, 0.090275, 0.128949", \
            "0.078083, 0.082571, 0.092412, 0.114601, 0.155437", \
            "0.125845, 0.13033, 0.140062, 0.159402, 0.198158", \
            "0.199577, 0.203937, 0.213407, 0.232587, 0.269117" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.04459, 0.047217, 0.056632, 0.080578, 0.153625", \
            "0.050242, 0.052616, 0.060819, 0.083655, 0.154665", \
            "0.076206, 0.077815, 0.082875, 0.100252, 0.163188", \
            "0.106794, 0.108504, 0.114863, 0.135165, 0.181763", \
            "0.17365, 0.17432, 0.17667, 0.18705, 0.22424" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.102935, 0.106409, 0.113665, 0.12809, 0.159827", \
            "0.119267, 0.122731, 0.129979, 0.144379, 0.176079", \
            "0.160737, 0.164151, 0.171199, 0.185235, 0.216468", \
            "0.239312, 0.242622, 0.249395, 0.262797, 0.291834", \
            "0.346887, 0.350437, 0.357877, 0.372687, 0.402937" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.021761, 0.023646, 0.029363, 0.048839, 0.129352", \
            "0.021723, 0.023614, 0.029336, 0.048791, 0.129207", \
            "0.021397, 0.023326, 0.029102, 0.048188, 0.12785", \
            "0.025148, 0.026897, 0.032076, 0.048294, 0.117524", \
            "0.03781, 0.03956, 0.04495, 0.06075, 0.11325" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00291347, 0.000707897, -0.00444599, -0.0164813, -0.0444038", \
            "0.00253082, 0.000309256, -0.00486381, -0.0168957, -0.0448105", \
            "0.000341889, -0.0017948, -0.00681484, -0.0186134, -0.0463204", \
            "-0.00396877, -0.00585833, -0.0104372, -0.0216123, -0.0488146", \
            "-0.00850179, -0.0101466, -0.0142914, -0.0249364, -0.0517834" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0102376, 0.00776911, 0.00212397, -0.010639, -0.0392273", \
            "0.0100558, 0.00758796, 0.00194189, -0.0108224, -0.0394218", \
            "0.00988066, 0.00741696, 0.0017796, -0.0109746, -0.0395652", \
            "0.00935056, 0.00693919, 0.0014009, -0.0112102, -0.0396792", \
            "0.00868404, 0.0063902, 0.00106397, -0.011252, -0.0394855" \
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
            "0.08716, 0.091351, 0.101497, 0.125698, 0.165759", \
            "0.103635, 0.10781, 0.11791, 0.142023, 0.182058", \
            "0.145764, 0.149841, 0.159587, 0.183274, 0.223214", \
            "0.21807, 0.221997, 0.230471, 0.25072, 0.293928", \
            "0.314327, 0.318397, 0.326957, 0.344377, 0.387077" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.061257, 0.063505, 0.070428, 0.093404, 0.163447", \
            "0.061206, 0.063476, 0.07046, 0.093484, 0.163528", \
            "0.061823, 0.064134, 0.071123, 0.094023, 0.16409", \
            "0.060755, 0.068905, 0.080056, 0.100327, 0.1671", \
            "0.07077, 0.07387, 0.08666, 0.11444, 0.17233" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.110908, 0.113564, 0.118398, 0.126979, 0.14728", \
            "0.127987, 0.130577, 0.135308, 0.143745, 0.163673", \
            "0.169256, 0.171826, 0.176462, 0.184556, 0.203136", \
            "0.246213, 0.24878, 0.253466, 0.26142, 0.27857", \
            "0.357437, 0.360177, 0.365327, 0.374107, 0.391317" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.011791, 0.013004, 0.01672, 0.028796, 0.102206", \
            "0.01178, 0.012976, 0.016637, 0.028452, 0.100673", \
            "0.01179, 0.012899, 0.016308, 0.027116, 0.093588", \
            "0.013391, 0.014345, 0.017381, 0.02688, 0.082673", \
            "0.0187, 0.01947, 0.02219, 0.03089, 0.0745" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0102376, 0.00776911, 0.00212397, -0.010639, -0.0392273", \
            "0.0100558, 0.00758796, 0.00194189, -0.0108224, -0.0394218", \
            "0.00988066, 0.00741696, 0.0017796, -0.0109746, -0.0395652", \
            "0.00935056, 0.00693919, 0.0014009, -0.0112102, -0.0396792", \
            "0.00868404, 0.0063902, 0.00106397, -0.011252, -0.0394855" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00291347, 0.000707897, -0.00444599, -0.0164813, -0.0444038", \
            "0.00253082, 0.000309256, -0.00486381, -0.0168957, -0.0448105", \
            "0.000341889, -0.0017948, -0.00681484, -0.0186134, -0.0463204", \
            "-0.00396877, -0.00585833, -0.0104372, -0.0216123, -0.0488146", \
            "-0.00850179, -0.0101466, -0.0142914, -0.0249364, -0.0517834" \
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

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
  cell (eph_inv_x4) {
    area : 19.7568;
    cell_footprint : "inv";
    cell_leakage_power : 231.991;
    leakage_power () {
      when : "!A";
      value : 149.925;
    }
    leakage_power () {
      when : "A";
      value : 314.057;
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
      capacitance : 0.0128903;
      rise_capacitance : 0.0128906;
      fall_capacitance : 0.01289;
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
            "0.012289, 0.015053, 0.021016, 0.033827, 0.061621", \
            "0.02399, 0.028902, 0.03723, 0.050552, 0.078509", \
            "0.036116, 0.045205, 0.061026, 0.08572, 0.12165", \
            "0.0496, 0.064254, 0.090504, 0.133211, 0.197163", \
            "0.062338, 0.084437, 0.124687, 0.191907, 0.296787" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.006865, 0.010312, 0.018307, 0.03627, 0.076228", \
            "0.01552, 0.018473, 0.023573, 0.037806, 0.076229", \
            "0.030735, 0.03644, 0.046081, 0.061102, 0.088406", \
            "0.056395, 0.066261, 0.083451, 0.110357, 0.149283", \
            "0.103036, 0.118442, 0.146132, 0.19108, 0.25837" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.011349, 0.013574, 0.018334, 0.028492, 0.050573", \
            "0.023327, 0.027646, 0.034948, 0.046226, 0.068475", \
            "0.037228, 0.045482, 0.059675, 0.081571, 0.113085", \
            "0.055223, 0.068951, 0.09326, 0.132109, 0.18925", \
            "0.078397, 0.099607, 0.137857, 0.200767, 0.296937" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.005082, 0.007693, 0.013591, 0.026952, 0.05662", \
            "0.013063, 0.015371, 0.019307, 0.028994, 0.056625", \
            "0.027642, 0.032313, 0.040021, 0.051718, 0.07072", \
            "0.053141, 0.061733, 0.076179, 0.097987, 0.128643", \
            "0.100035, 0.114124, 0.138675, 0.17704, 0.2321" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0147271, 0.0150626, 0.0155922, 0.0161291, 0.0165549", \
            "0.0143688, 0.0144537, 0.0146628, 0.0150706, 0.0156291", \
            "0.0153852, 0.01524, 0.0150833, 0.0150193, 0.0151755", \
            "0.0190536, 0.0185965, 0.0179295, 0.017147, 0.0164227", \
            "0.0290915, 0.0282147, 0.0267579, 0.0247421, 0.0224235" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "-0.00336796, -0.00291728, -0.00237685, -0.00192057, -0.00157099", \
            "-0.00398227, -0.00383635, -0.00348468, -0.00295974, -0.00239826", \
            "-0.00302077, -0.00313657, -0.00323952, -0.00321366, -0.00292585", \
            "0.000590085, 0.000137652, -0.000521251, -0.00127214, -0.00190833", \
            "0.0105851, 0.00969207, 0.00820291, 0.00613948, 0.00380699" \
          );
        }
      }
    }
  }
  cell (eph_buf_x2) {
    area : 16.9344;
    cell_footprint : "buf";
    cell_leakage_power : 173.994;
    leakage_power () {
      when : "!A";
      value : 194.51;
    }
    leakage_power () {
      when : "A";
      value : 153.477;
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
      capacitance : 0.00333394;
      rise_capacitance : 0.00333363;
      fall_capacitance : 0.00333424;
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
            "0.044452, 0.051299, 0.064017, 0.089767, 0.145238", \
            "0.0621, 0.068836, 0.081433, 0.107207, 0.162808", \
            "0.099986, 0.107458, 0.120397, 0.146077, 0.201622", \
            "0.15531, 0.165445, 0.181149, 0.207767, 0.262962", \
            "0.230767, 0.244277, 0.265667, 0.297357, 0.352927" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.013808, 0.020014, 0.03492, 0.070083, 0.149712", \
            "0.013889, 0.020115, 0.034964, 0.070091, 0.149716", \
            "0.018447, 0.02364, 0.036863, 0.070632, 0.149747", \
            "0.030035, 0.035246, 0.046079, 0.075407, 0.151505", \
            "0.04899, 0.05536, 0.06667, 0.09025, 0.15775" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.05101, 0.058023, 0.069992, 0.091919, 0.136735", \
            "0.0677, 0.074613, 0.086525, 0.108512, 0.1534", \
            "0.104864, 0.112369, 0.124837, 0.147119, 0.192075", \
            "0.157596, 0.167277, 0.182446, 0.20683, 0.252534", \
            "0.224417, 0.237017, 0.257067, 0.286687, 0.334917" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.01513, 0.02029, 0.03153, 0.056954, 0.115118", \
            "0.015184, 0.020356, 0.031594, 0.056974, 0.115125", \
            "0.019236, 0.023786, 0.033912, 0.057999, 0.115316", \
            "0.030991, 0.035492, 0.044372, 0.065435, 0.119242", \
            "0.0504, 0.05554, 0.06476, 0.0827, 0.12936" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.00773049, 0.00803533, 0.00841692, 0.00869915, 0.00884369", \
            "0.00744094, 0.00768018, 0.00798573, 0.00829165, 0.00850617", \
            "0.00741127, 0.0075164, 0.00771419, 0.00797873, 0.00824175", \
            "0.0081779, 0.00812208, 0.00817799, 0.00834483, 0.00858723", \
            "0.010865, 0.0104897, 0.010308, 0.0102988, 0.0104286" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0128237, 0.0131215, 0.0134819, 0.0137244, 0.013846", \
            "0.0125583, 0.0128068, 0.0131096, 0.013389, 0.0135571", \
            "0.0125497, 0.012657, 0.0128773, 0.0131663, 0.0134171", \
            "0.0134126, 0.0133116, 0.0133716, 0.013571, 0.0138335", \
            "0.0162367, 0.015781, 0.0155443, 0.0155475, 0.0157135" \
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
  cell (eph_c2m_x1) {
    area : 222.97;
    dont_use : true;
    cell_leakage_power : 2.45381e+08;
    leakage_power () {
      when : "!A";
      value : 2.45381e+08;
    }
    leakage_power () {
      when : "A";
      value : 2.45381e+08;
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
      capacitance : 0.00658517;
      rise_capacitance : 0.00658517;
      fall_capacitance : 0.00658517;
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
            "0.102006, 0.107, 0.119387, 0.137897, 0.17685", \
            "0.119486, 0.12445, 0.136838, 0.155355, 0.194283", \
            "0.159808, 0.164772, 0.177066, 0.195586, 0.23445", \
            "0.227528, 0.231889, 0.243507, 0.263214, 0.301652", \
            "0.322357, 0.326197, 0.335697, 0.357917, 0.395867" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.035715, 0.038521, 0.048225, 0.078396, 0.152972", \
            "0.03575, 0.038569, 0.048259, 0.078419, 0.152992", \
            "0.035798, 0.03864, 0.048337, 0.078536, 0.153048", \
            "0.03848, 0.041043, 0.050082, 0.079747, 0.15395", \
            "0.04421, 0.04628, 0.05395, 0.08192, 0.15647" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.102735, 0.10685, 0.114632, 0.129846, 0.16642", \
            "0.119334, 0.123429, 0.131191, 0.146382, 0.182945", \
            "0.159475, 0.163457, 0.171022, 0.185981, 0.22231", \
            "0.225617, 0.229763, 0.237721, 0.253362, 0.288506", \
            "0.314707, 0.318977, 0.327547, 0.344647, 0.379927" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.013268, 0.016593, 0.026122, 0.057851, 0.14553", \
            "0.013159, 0.016499, 0.026023, 0.057759, 0.145486", \
            "0.012325, 0.015634, 0.025134, 0.05668, 0.144869", \
            "0.013531, 0.017154, 0.027152, 0.055663, 0.143145", \
            "0.01525, 0.01977, 0.03137, 0.05826, 0.14071" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0189198, 0.0164137, 0.0106761, -0.00225789, -0.0310112", \
            "0.0186723, 0.0161616, 0.0104184, -0.00251553, -0.0312671", \
            "0.0184971, 0.0159838, 0.0102377, -0.00270133, -0.0314617", \
            "0.0189988, 0.0164841, 0.0107358, -0.00220618, -0.0309792", \
            "0.021364, 0.0188518, 0.013111, 0.0001838, -0.0285748" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0245853, 0.0220677, 0.0163184, 0.00337998, -0.0253986", \
            "0.024293, 0.0217769, 0.0160244, 0.0030749, -0.0257315", \
            "0.0241391, 0.0216359, 0.0159117, 0.00301422, -0.0256913", \
            "0.0247534, 0.0222514, 0.0165295, 0.00363152, -0.0250976", \
            "0.0273313, 0.0248368, 0.0191281, 0.00625124, -0.0224594" \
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
            "0.099157, 0.102234, 0.111119, 0.133626, 0.172333", \
            "0.115755, 0.118823, 0.127695, 0.150144, 0.188832", \
            "0.155878, 0.158749, 0.167203, 0.189427, 0.227995", \
            "0.224234, 0.226795, 0.233853, 0.254372, 0.294832", \
            "0.316067, 0.318657, 0.325167, 0.341927, 0.385927" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.051488, 0.05259, 0.057629, 0.083546, 0.157954", \
            "0.051317, 0.052527, 0.057666, 0.083569, 0.157974", \
            "0.052309, 0.053885, 0.058909, 0.084086, 0.158389", \
            "0.052, 0.060445, 0.066954, 0.088161, 0.160978", \
            "0.05312, 0.0572, 0.07425, 0.0966, 0.16453" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.103553, 0.107592, 0.115543, 0.131003, 0.169167", \
            "0.120921, 0.124969, 0.132936, 0.14841, 0.186552", \
            "0.161184, 0.165204, 0.173134, 0.188566, 0.226649", \
            "0.229254, 0.233149, 0.240915, 0.256073, 0.293336", \
            "0.324817, 0.328557, 0.336127, 0.351127, 0.386817" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.017967, 0.020489, 0.028684, 0.061167, 0.146927", \
            "0.018172, 0.020675, 0.028818, 0.061211, 0.146931", \
            "0.018055, 0.020565, 0.028701, 0.060989, 0.146805", \
            "0.018297, 0.020811, 0.028524, 0.059152, 0.145564", \
            "0.01969, 0.02218, 0.02947, 0.0567, 0.14317" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0245853, 0.0220677, 0.0163184, 0.00337998, -0.0253986", \
            "0.024293, 0.0217769, 0.0160244, 0.0030749, -0.0257315", \
            "0.0241391, 0.0216359, 0.0159117, 0.00301422, -0.0256913", \
            "0.0247534, 0.0222514, 0.0165295, 0.00363152, -0.0250976", \
            "0.0273313, 0.0248368, 0.0191281, 0.00625124, -0.0224594" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0189198, 0.0164137, 0.0106761, -0.00225789, -0.0310112", \
            "0.0186723, 0.0161616, 0.0104184, -0.00251553, -0.0312671", \
            "0.0184971, 0.0159838, 0.0102377, -0.00270133, -0.0314617", \
            "0.0189988, 0.0164841, 0.0107358, -0.00220618, -0.0309792", \
            "0.021364, 0.0188518, 0.013111, 0.0001838, -0.0285748" \
          );
        }
      }
    }
  }
  cell (eph_m2c_x1) {
    area : 222.97;
    dont_use : true;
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
      capacitance : 0.0181649;
      rise_capacitance : 0.0181551;
      fall_capacitance : 0.0181746;
      max_transition : 1;
    }
    pin (INN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0181397;
      rise_capacitance : 0.0181305;
      fall_capacitance : 0.0181489;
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
            "0.150829, 0.164606, 0.188907, 0.239407, 0.34988", \
            "0.159076, 0.172878, 0.197183, 0.247675, 0.35815", \
            "0.193466, 0.207408, 0.231736, 0.282193, 0.392682", \
            "0.271098, 0.287185, 0.312756, 0.363306, 0.473645", \
            "0.397427, 0.418167, 0.448427, 0.500157, 0.610367" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.024427, 0.035516, 0.063754, 0.133445, 0.292527", \
            "0.024535, 0.035608, 0.063795, 0.133455, 0.292529", \
            "0.025199, 0.036107, 0.064046, 0.133517, 0.29254", \
            "0.032006, 0.042137, 0.06745, 0.134663, 0.292808", \
            "0.04514, 0.05632, 0.07846, 0.13945, 0.29451" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.174694, 0.189069, 0.211816, 0.253568, 0.341852", \
            "0.178864, 0.193248, 0.21601, 0.257763, 0.346047", \
            "0.197773, 0.212237, 0.235044, 0.27681, 0.365096", \
            "0.231903, 0.248391, 0.27319, 0.315887, 0.404178", \
            "0.251177, 0.271367, 0.300837, 0.346997, 0.436347" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.027266, 0.036469, 0.056256, 0.105091, 0.22171", \
            "0.027319, 0.036493, 0.056281, 0.105101, 0.221711", \
            "0.027713, 0.036824, 0.056479, 0.105167, 0.221718", \
            "0.034142, 0.043353, 0.061698, 0.107832, 0.222423", \
            "0.04572, 0.05614, 0.0742, 0.11641, 0.22701" \
          );
        }
      }
      internal_power () {
        related_pin : "INP";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0101474, 0.0101943, 0.0102514, 0.0102526, 0.0102214", \
            "0.0102074, 0.0102487, 0.0102927, 0.0102824, 0.010243", \
            "0.0109038, 0.0109069, 0.010888, 0.0107993, 0.0107089", \
            "0.0134995, 0.0133627, 0.0131442, 0.0128148, 0.0125522", \
            "0.0200942, 0.0197044, 0.019108, 0.0183154, 0.0177362" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.009751, 0.00978906, 0.00983616, 0.00978882, 0.009692", \
            "0.00984167, 0.00987566, 0.00991454, 0.00985822, 0.00975123", \
            "0.0105718, 0.0105714, 0.0105551, 0.0104316, 0.0102763", \
            "0.0131804, 0.013039, 0.0128288, 0.0124844, 0.0121744", \
            "0.0197739, 0.0193597, 0.0187658, 0.017978, 0.0173822" \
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
            "0.150829, 0.164606, 0.188907, 0.239407, 0.34988", \
            "0.159076, 0.172878, 0.197183, 0.247675, 0.35815", \
            "0.193466, 0.207408, 0.231736, 0.282193, 0.392682", \
            "0.271098, 0.287185, 0.312756, 0.363306, 0.473645", \
            "0.397427, 0.418167, 0.448427, 0.500157, 0.610367" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.024427, 0.035516, 0.063754, 0.133445, 0.292527", \
            "0.024535, 0.035608, 0.063795, 0.133455, 0.292529", \
            "0.025199, 0.036107, 0.064046, 0.133517, 0.29254", \
            "0.032006, 0.042137, 0.06745, 0.134663, 0.292808", \
            "0.04514, 0.05632, 0.07846, 0.13945, 0.29451" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.174694, 0.189069, 0.211816, 0.253568, 0.341852", \
            "0.178864, 0.193248, 0.21601, 0.257763, 0.346047", \
            "0.197773, 0.212237, 0.235044, 0.27681, 0.365096", \
            "0.231903, 0.248391, 0.27319, 0.315887, 0.404178", \
            "0.251177, 0.271367, 0.300837, 0.346997, 0.436347" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.027266, 0.036469, 0.056256, 0.105091, 0.22171", \
            "0.027319, 0.036493, 0.056281, 0.105101, 0.221711", \
            "0.027713, 0.036824, 0.056479, 0.105167, 0.221718", \
            "0.034142, 0.043353, 0.061698, 0.107832, 0.222423", \
            "0.04572, 0.05614, 0.0742, 0.11641, 0.22701" \
          );
        }
      }
      internal_power () {
        related_pin : "INN";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0101474, 0.0101943, 0.0102514, 0.0102526, 0.0102214", \
            "0.0102074, 0.0102487, 0.0102927, 0.0102824, 0.010243", \
            "0.0109038, 0.0109069, 0.010888, 0.0107993, 0.0107089", \
            "0.0134995, 0.0133627, 0.0131442, 0.0128148, 0.0125522", \
            "0.0200942, 0.0197044, 0.019108, 0.0183154, 0.0177362" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.009751, 0.00978906, 0.00983616, 0.00978882, 0.009692", \
            "0.00984167, 0.00987566, 0.00991454, 0.00985822, 0.00975123", \
            "0.0105718, 0.0105714, 0.0105551, 0.0104316, 0.0102763", \
            "0.0131804, 0.013039, 0.0128288, 0.0124844, 0.0121744", \
            "0.0197739, 0.0193597, 0.0187658, 0.017978, 0.0173822" \
          );
        }
      }
    }
  }
  cell (eph_m2c_x2) {
    area : 231.437;
    dont_use : true;
    cell_leakage_power : 2.45423e+08;
    leakage_power () {
      when : "!INP&INN";
      value : 2.45616e+08;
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
      capacitance : 0.0181856;
      rise_capacitance : 0.0181744;
      fall_capacitance : 0.0181969;
      max_transition : 1;
    }
    pin (INN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0181283;
      rise_capacitance : 0.0181174;
      fall_capacitance : 0.0181393;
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
            "0.171893, 0.177567, 0.187429, 0.203739, 0.233195", \
            "0.178927, 0.184607, 0.194481, 0.210804, 0.240262", \
            "0.212045, 0.21777, 0.227723, 0.244121, 0.273589", \
            "0.294668, 0.301101, 0.31232, 0.330174, 0.360325", \
            "0.432377, 0.440217, 0.454377, 0.476907, 0.511277" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.026187, 0.029376, 0.035713, 0.049672, 0.084714", \
            "0.026281, 0.029441, 0.0358, 0.049735, 0.084736", \
            "0.026752, 0.029903, 0.036228, 0.050057, 0.08489", \
            "0.032945, 0.036164, 0.042342, 0.055022, 0.087478", \
            "0.0471, 0.0509, 0.05821, 0.07104, 0.09905" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.196344, 0.202197, 0.212474, 0.229036, 0.256098", \
            "0.200173, 0.206027, 0.21631, 0.232879, 0.259942", \
            "0.218918, 0.224791, 0.235099, 0.2517, 0.278781", \
            "0.260178, 0.266626, 0.278028, 0.296146, 0.324563", \
            "0.292327, 0.299887, 0.313567, 0.335557, 0.368697" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.030378, 0.033429, 0.039273, 0.050406, 0.074796", \
            "0.03041, 0.033466, 0.039303, 0.05043, 0.07481", \
            "0.030673, 0.033709, 0.039516, 0.050611, 0.074908", \
            "0.036854, 0.039933, 0.045798, 0.056442, 0.079091", \
            "0.04982, 0.05326, 0.05999, 0.07162, 0.09322" \
          );
        }
      }
      internal_power () {
        related_pin : "INP";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0224704, 0.0223329, 0.0222169, 0.0221399, 0.0220936", \
            "0.0225546, 0.022411, 0.0222837, 0.0221939, 0.0221334", \
            "0.0235104, 0.023329, 0.0231363, 0.0229514, 0.0227962", \
            "0.0273299, 0.0269286, 0.0264349, 0.0258562, 0.025365", \
            "0.0370552, 0.0361875, 0.0350172, 0.0337177, 0.0326662" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0198674, 0.0196235, 0.0194906, 0.0196093, 0.020132", \
            "0.0199544, 0.019706, 0.019564, 0.019672, 0.0201845", \
            "0.0206902, 0.0204112, 0.0202144, 0.0202423, 0.0206897", \
            "0.0240391, 0.0235221, 0.0229747, 0.0226152, 0.0227793", \
            "0.0330382, 0.03208, 0.0308112, 0.0296621, 0.0292584" \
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
            "0.171893, 0.177567, 0.187429, 0.203739, 0.233195", \
            "0.178927, 0.184607, 0.194481, 0.210804, 0.240262", \
            "0.212045, 0.21777, 0.227723, 0.244121, 0.273589", \
            "0.294668, 0.301101, 0.31232, 0.330174, 0.360325", \
            "0.432377, 0.440217, 0.454377, 0.476907, 0.511277" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.026187, 0.029376, 0.035713, 0.049672, 0.084714", \
            "0.026281, 0.029441, 0.0358, 0.049735, 0.084736", \
            "0.026752, 0.029903, 0.036228, 0.050057, 0.08489", \
            "0.032945, 0.036164, 0.042342, 0.055022, 0.087478", \
            "0.0471, 0.0509, 0.05821, 0.07104, 0.09905" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.196344, 0.202197, 0.212474, 0.229036, 0.256098", \
            "0.200173, 0.206027, 0.21631, 0.232879, 0.259942", \
            "0.218918, 0.224791, 0.235099, 0.2517, 0.278781", \
            "0.260178, 0.266626, 0.278028, 0.296146, 0.324563", \
            "0.292327, 0.299887, 0.313567, 0.335557, 0.368697" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.030378, 0.033429, 0.039273, 0.050406, 0.074796", \
            "0.03041, 0.033466, 0.039303, 0.05043, 0.07481", \
            "0.030673, 0.033709, 0.039516, 0.050611, 0.074908", \
            "0.036854, 0.039933, 0.045798, 0.056442, 0.079091", \
            "0.04982, 0.05326, 0.05999, 0.07162, 0.09322" \
          );
        }
      }
      internal_power () {
        related_pin : "INN";
        rise_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0224704, 0.0223329, 0.0222169, 0.0221399, 0.0220936", \
            "0.0225546, 0.022411, 0.0222837, 0.0221939, 0.0221334", \
            "0.0235104, 0.023329, 0.0231363, 0.0229514, 0.0227962", \
            "0.0273299, 0.0269286, 0.0264349, 0.0258562, 0.025365", \
            "0.0370552, 0.0361875, 0.0350172, 0.0337177, 0.0326662" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "0.0198674, 0.0196235, 0.0194906, 0.0196093, 0.020132", \
            "0.0199544, 0.019706, 0.019564, 0.019672, 0.0201845", \
            "0.0206902, 0.0204112, 0.0202144, 0.0202423, 0.0206897", \
            "0.0240391, 0.0235221, 0.0229747, 0.0226152, 0.0227793", \
            "0.0330382, 0.03208, 0.0308112, 0.0296621, 0.0292584" \
          );
        }
      }
    }
  }
  cell (eph_tie) {
    area : 16.9344;
    cell_leakage_power : 52.7744;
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

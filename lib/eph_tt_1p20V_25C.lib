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
            "0.00496568, 0.00520252, 0.00534552, 0.00541428, 0.0054456", \
            "0.00476226, 0.00488652, 0.0050772, 0.00525372, 0.00536592", \
            "0.00493912, 0.00491212, 0.00495096, 0.00507528, 0.00523032", \
            "0.00575282, 0.00552796, 0.00532356, 0.0051966, 0.00519156", \
            "0.0081242, 0.00758928, 0.0069696, 0.00635964, 0.00585972" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.01, 0.05, 0.15, 0.4, 1");
          index_2 ("0.0005, 0.004, 0.012, 0.03, 0.07");
          values ( \
            "-0.00065803, -0.000428321, -0.000310429, -0.000258088, -0.00023475", \
            "-0.000927564, -0.000762847, -0.000552838, -0.00039178, -0.000300625", \
            "-0.000790936, -0.000795884, -0.00071636, -0.000560382, -0.000410936", \
            "-4.40448e-06, -0.000224483, -0.000408396, -0.000492108, -0.000454762", \
            "0.00234769, 0.00180019, 0.00117154, 0.000578836, 0.000131124" \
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

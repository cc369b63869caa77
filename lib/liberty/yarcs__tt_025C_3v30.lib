/* yarcs__tt_025C_3v30: yarcs cells, corner tt_025C_3v30 (tt models, 25 C, 3.3 V).
 * Characterised by char/characterize.py with ngspice from yarcs_c2sym_f0.rc.spice.
 * Internal energy (pJ per output edge) = supply energy in the edge's window minus
 * C_load * VDD^2 on a rising output (the load's share, left to switching power).
 * Input toggles that leave Y unchanged carry no internal power table here.
 * Pin capacitance: charge drawn by the pin over its edges / VDD, largest edge.
 * Regenerate with `make char lib-update`; do not edit by hand. */
library (yarcs__tt_025C_3v30) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  operating_conditions (tt_025C_3v30) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : tt_025C_3v30;
  voltage_map (VPWR, 3.3);
  voltage_map (VGND, 0);
  voltage_map (VPB, 3.3);
  voltage_map (VNB, 0);
  default_max_transition : 3.75;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  lu_table_template (yarcs_delay_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4, 1.2, 3.75");
    index_2 ("0.002, 0.01, 0.03, 0.08");
  }
  power_lut_template (yarcs_energy_4x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4, 1.2, 3.75");
    index_2 ("0.002, 0.01, 0.03, 0.08");
  }

  cell (yarcs_tap) {
    area : 3.9072;  /* area from lib/lef/yarcs.lef SIZE 0.96 x 4.07 */
    dont_touch : true;
    dont_use : true;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
      related_bias_pin : VPB;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
      related_bias_pin : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
      physical_connection : device_layer;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
      physical_connection : device_layer;
    }
  }

  cell (yarcs_c2sym_f0) {
    area : 21.4896;  /* area from lib/lef/yarcs.lef SIZE 5.28 x 4.07 */
    cell_leakage_power : 0.05283;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
      related_bias_pin : VPB;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
      related_bias_pin : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
      physical_connection : device_layer;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
      physical_connection : device_layer;
    }
    leakage_power () {
      when : "!A & !B & !Y";
      value : 0.0379926;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & !Y";
      value : 0.0716988;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & Y";
      value : 0.044849;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & !Y";
      value : 0.0569672;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & Y";
      value : 0.0606276;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & B & Y";
      value : 0.0448447;
      related_pg_pin : VPWR;
    }
    statetable ("A B", "IQ") {
      table : " \
        L L : - : L, \
        L H : - : N, \
        H L : - : N, \
        H H : - : H";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00887479;
      rise_capacitance : 0.00885964;
      fall_capacitance : 0.00887479;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00920491;
      rise_capacitance : 0.00920491;
      fall_capacitance : 0.00917894;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      internal_node : "IQ";
      state_function : "IQ";
      max_capacitance : 0.08;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.279222, 0.35547, 0.529676, 0.950367", \
            "0.314965, 0.390557, 0.564558, 0.986336", \
            "0.349911, 0.426656, 0.600282, 1.02245", \
            "0.285388, 0.371069, 0.554046, 0.987119");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.353975, 0.420549, 0.556915, 0.864075", \
            "0.415383, 0.481453, 0.617849, 0.925233", \
            "0.577443, 0.646502, 0.786934, 1.09736", \
            "1.00616, 1.08338, 1.23665, 1.55879");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.117079, 0.207853, 0.444771, 1.04689", \
            "0.120295, 0.209757, 0.445189, 1.04683", \
            "0.131854, 0.218349, 0.448785, 1.04787", \
            "0.158278, 0.244966, 0.469631, 1.06239");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.108604, 0.168829, 0.316865, 0.70065", \
            "0.110843, 0.170402, 0.317531, 0.700695", \
            "0.123087, 0.182499, 0.326744, 0.70476", \
            "0.15009, 0.210347, 0.351738, 0.719003");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.299236, 0.375836, 0.55054, 0.971292", \
            "0.360419, 0.43569, 0.609678, 1.03159", \
            "0.428406, 0.503715, 0.676734, 1.10004", \
            "0.453588, 0.536192, 0.714725, 1.14416");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.35689, 0.423641, 0.560237, 0.867489", \
            "0.446839, 0.512636, 0.648915, 0.956293", \
            "0.660813, 0.727791, 0.866916, 1.17828", \
            "1.21323, 1.2856, 1.43047, 1.74566");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.117095, 0.207866, 0.444844, 1.04702", \
            "0.120349, 0.209629, 0.445042, 1.04682", \
            "0.129829, 0.216701, 0.448887, 1.04933", \
            "0.155081, 0.240134, 0.464134, 1.05941");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.108682, 0.168704, 0.316863, 0.700745", \
            "0.109772, 0.169676, 0.317199, 0.700567", \
            "0.122356, 0.180821, 0.326841, 0.706072", \
            "0.150071, 0.204922, 0.342476, 0.713849");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0636161, 0.0666857, 0.0704715, 0.0732006", \
            "0.0655146, 0.067513, 0.0710523, 0.0745734", \
            "0.0926726, 0.0929762, 0.0948486, 0.0982113", \
            "0.180093, 0.182176, 0.188377, 0.197409");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.167824, 0.169389, 0.17144, 0.17294", \
            "0.170504, 0.171512, 0.173458, 0.175236", \
            "0.199565, 0.199271, 0.200324, 0.202136", \
            "0.303234, 0.302868, 0.303999, 0.306899");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        related_pin : "B";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0776355, 0.0809516, 0.0850311, 0.0877239", \
            "0.0766735, 0.0786588, 0.0822657, 0.0859023", \
            "0.100545, 0.100649, 0.102293, 0.105508", \
            "0.189537, 0.190384, 0.194733, 0.201557");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.160236, 0.161952, 0.164132, 0.165619", \
            "0.1622, 0.163215, 0.165249, 0.167102", \
            "0.189566, 0.188949, 0.189744, 0.191451", \
            "0.289913, 0.287991, 0.287174, 0.288403");
        }
        related_pg_pin : VPWR;
      }
    }
  }
}

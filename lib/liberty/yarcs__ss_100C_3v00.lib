/* yarcs__ss_100C_3v00: yarcs cells, corner ss_100C_3v00 (ss models, 100 C, 3.0 V).
 * Characterised by char/characterize.py with ngspice from yarcs_c2sym_f0.rc.spice.
 * Internal energy (pJ per output edge) = supply energy in the edge's window minus
 * C_load * VDD^2 on a rising output (the load's share, left to switching power).
 * Input-pin internal_power (pins A, B; pJ per input edge, 1-D over input transition):
 * the input toggles that leave Y unchanged, one group per `when` state (the other input
 * and Y).  Energy = what the cell draws from its supply (VPWR and VPB, one source) in
 * the edge's window; the input driver's charge is not in it (that is the pin
 * capacitance).  A negative value is charge the cell returns to the supply (gate
 * coupling on a rising input).  A node left floating in a state keeps what the edge
 * into the state left, so each toggle is measured after every edge into its state
 * and the table holds the largest.  Toggles that switch Y are in Y's tables only.
 * Pin capacitance: charge drawn by the pin over its edges / VDD, largest edge.
 * Regenerate with `make char lib-update`; do not edit by hand. */
library (yarcs__ss_100C_3v00) {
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
  nom_temperature : 100;
  nom_voltage : 3.0;
  operating_conditions (ss_100C_3v00) {
    process : 1;
    temperature : 100;
    voltage : 3.0;
  }
  default_operating_conditions : ss_100C_3v00;
  voltage_map (VPWR, 3.0);
  voltage_map (VGND, 0);
  voltage_map (VPB, 3.0);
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
  power_lut_template (yarcs_energy_4) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.4, 1.2, 3.75");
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
    cell_leakage_power : 0.238958;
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
      value : 0.118197;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & !Y";
      value : 0.346647;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & Y";
      value : 0.198739;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & !Y";
      value : 0.362049;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & Y";
      value : 0.2118;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & B & Y";
      value : 0.196315;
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
      capacitance : 0.00888787;
      rise_capacitance : 0.0088678;
      fall_capacitance : 0.00888787;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!B & !Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0350991, -0.0351456, -0.0351537, -0.0351549");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0356505, 0.0354048, 0.0353202, 0.0352698");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        when : "B & Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0331635, -0.0344298, -0.0348705, -0.0351036");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0391266, 0.0393123, 0.039426, 0.037716");
        }
        related_pg_pin : VPWR;
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00910107;
      rise_capacitance : 0.00910107;
      fall_capacitance : 0.0090756;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!A & !Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0340143, -0.0340905, -0.0341682, -0.0342552");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0372558, 0.0372147, 0.0372162, 0.0372201");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        when : "A & Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0219748, -0.0226285, -0.0228871, -0.0230133");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0304881, 0.0302571, 0.0295292, 0.025761");
        }
        related_pg_pin : VPWR;
      }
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
            "0.393125, 0.496558, 0.72952, 1.29045", \
            "0.440306, 0.542675, 0.775662, 1.33758", \
            "0.517786, 0.621931, 0.855197, 1.41838", \
            "0.570513, 0.684607, 0.926579, 1.49692");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.482841, 0.573642, 0.75845, 1.17405", \
            "0.542396, 0.632569, 0.817402, 1.23326", \
            "0.695084, 0.788852, 0.978322, 1.39695", \
            "1.09112, 1.19377, 1.39644, 1.82641");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.160242, 0.281703, 0.598989, 1.40723", \
            "0.16179, 0.282485, 0.599021, 1.40699", \
            "0.174863, 0.291745, 0.602829, 1.4079", \
            "0.206215, 0.320694, 0.620929, 1.41591");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.149903, 0.233584, 0.439695, 0.973372", \
            "0.150546, 0.234113, 0.43983, 0.973269", \
            "0.164716, 0.247631, 0.449325, 0.976515", \
            "0.193099, 0.276743, 0.474344, 0.990374");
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
            "0.41606, 0.520045, 0.753733, 1.31478", \
            "0.489209, 0.591446, 0.824599, 1.38667", \
            "0.608214, 0.711196, 0.944864, 1.50905", \
            "0.754721, 0.864737, 1.10144, 1.66874");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.486234, 0.577366, 0.762486, 1.17816", \
            "0.568484, 0.658623, 0.843436, 1.25922", \
            "0.787623, 0.879626, 1.06915, 1.48736", \
            "1.30727, 1.40351, 1.59718, 2.02143");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.160443, 0.281772, 0.599171, 1.40746", \
            "0.160993, 0.282085, 0.598899, 1.40696", \
            "0.173375, 0.290975, 0.604052, 1.40896", \
            "0.202945, 0.315385, 0.615968, 1.41491");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.149932, 0.233546, 0.439667, 0.973415", \
            "0.150272, 0.233818, 0.439615, 0.973137", \
            "0.163023, 0.246431, 0.449592, 0.97627", \
            "0.191748, 0.269805, 0.465705, 0.987953");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0537522, 0.0564123, 0.059457, 0.061536", \
            "0.052539, 0.0546474, 0.057708, 0.060291", \
            "0.0632949, 0.0642117, 0.066441, 0.069357", \
            "0.112292, 0.11318, 0.115074, 0.118422");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.136876, 0.138492, 0.140389, 0.141738", \
            "0.136338, 0.137697, 0.139644, 0.141208", \
            "0.147877, 0.148376, 0.149922, 0.151733", \
            "0.201286, 0.200982, 0.201881, 0.203995");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        related_pin : "B";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0649227, 0.0677775, 0.071061, 0.073101", \
            "0.0622092, 0.0643416, 0.067512, 0.070173", \
            "0.0705849, 0.0713901, 0.073536, 0.07647", \
            "0.119601, 0.119314, 0.120201, 0.122859");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.131073, 0.132833, 0.134838, 0.136167", \
            "0.129809, 0.131213, 0.133226, 0.134816", \
            "0.141136, 0.141457, 0.142885, 0.144697", \
            "0.192244, 0.191141, 0.191145, 0.192479");
        }
        related_pg_pin : VPWR;
      }
    }
  }
}

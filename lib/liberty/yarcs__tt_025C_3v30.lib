/* yarcs__tt_025C_3v30: yarcs cells, corner tt_025C_3v30 (tt models, 25 C, 3.3 V).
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
    cell_leakage_power : 0.0528386;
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
      value : 0.0380028;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & !Y";
      value : 0.0717034;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & Y";
      value : 0.0448595;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & !Y";
      value : 0.0569781;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & Y";
      value : 0.0606326;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & B & Y";
      value : 0.0448552;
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
      capacitance : 0.00902991;
      rise_capacitance : 0.00901455;
      fall_capacitance : 0.00902991;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!B & !Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0432587, -0.0433175, -0.0433267, -0.043328");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0437445, 0.0435201, 0.0434498, 0.0434072");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        when : "B & Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.041348, -0.0426109, -0.0430511, -0.0432792");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0481305, 0.0484615, 0.0479239, 0.0463983");
        }
        related_pg_pin : VPWR;
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00925979;
      rise_capacitance : 0.00925979;
      fall_capacitance : 0.00923267;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!A & !Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0421667, -0.042271, -0.0423634, -0.0424608");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0458855, 0.0458901, 0.0458994, 0.0459056");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        when : "A & Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0270941, -0.0277764, -0.0280448, -0.0281754");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0369432, 0.036436, 0.0345447, 0.0311334");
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
            "0.278628, 0.354984, 0.529307, 0.950249", \
            "0.314346, 0.390034, 0.564163, 0.986197", \
            "0.349188, 0.42604, 0.599791, 1.02222", \
            "0.284367, 0.370181, 0.553276, 0.986609");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.353332, 0.419997, 0.556412, 0.86363", \
            "0.414732, 0.480894, 0.617344, 0.924788", \
            "0.576725, 0.645876, 0.786369, 1.09685", \
            "1.00507, 1.08241, 1.23575, 1.55797");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.116576, 0.207458, 0.444733, 1.04776", \
            "0.119755, 0.209391, 0.445148, 1.0477", \
            "0.131312, 0.217982, 0.448725, 1.04873", \
            "0.157787, 0.244559, 0.469531, 1.06322");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.108241, 0.168451, 0.316521, 0.700462", \
            "0.110502, 0.170036, 0.317191, 0.700509", \
            "0.122719, 0.18214, 0.326405, 0.704571", \
            "0.14973, 0.209957, 0.35136, 0.718771");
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
            "0.298617, 0.375328, 0.550152, 0.971159", \
            "0.359775, 0.435152, 0.609262, 1.03144", \
            "0.427695, 0.503108, 0.676244, 1.09981", \
            "0.452762, 0.535485, 0.714141, 1.14384");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.356227, 0.423075, 0.559722, 0.867035", \
            "0.446197, 0.512087, 0.648418, 0.955859", \
            "0.660137, 0.727204, 0.866384, 1.17781", \
            "1.21238, 1.28486, 1.42979, 1.74506");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.116593, 0.207473, 0.444807, 1.04788", \
            "0.119863, 0.209245, 0.445005, 1.04768", \
            "0.129388, 0.216316, 0.448838, 1.05019", \
            "0.154549, 0.239745, 0.464054, 1.06025");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.108189, 0.168333, 0.316525, 0.700562", \
            "0.109283, 0.169317, 0.316863, 0.700383", \
            "0.121926, 0.180456, 0.326498, 0.705886", \
            "0.14965, 0.204529, 0.342124, 0.713634");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0632488, 0.0663264, 0.0701118, 0.0728343", \
            "0.0651503, 0.0671504, 0.0706959, 0.0742104", \
            "0.0923135, 0.0926142, 0.0944856, 0.0978516", \
            "0.179689, 0.181768, 0.187971, 0.19702");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.167602, 0.16917, 0.171219, 0.172713", \
            "0.170261, 0.17127, 0.173218, 0.17499", \
            "0.199334, 0.199038, 0.200094, 0.201905", \
            "0.302963, 0.302595, 0.303732, 0.306644");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        related_pin : "B";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.077222, 0.0805467, 0.0846285, 0.087318", \
            "0.0762676, 0.0782555, 0.0818664, 0.0854997", \
            "0.100162, 0.100263, 0.101911, 0.105128", \
            "0.189161, 0.190005, 0.194363, 0.201211");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.159997, 0.161717, 0.163897, 0.16538", \
            "0.161985, 0.163003, 0.165039, 0.166889", \
            "0.18937, 0.188747, 0.189546, 0.191253", \
            "0.289723, 0.287795, 0.286983, 0.288223");
        }
        related_pg_pin : VPWR;
      }
    }
  }
}

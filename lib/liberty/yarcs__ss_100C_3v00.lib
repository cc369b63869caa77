/* yarcs__ss_100C_3v00: yarcs cells, corner ss_100C_3v00 (ss models, 100 C, 3.0 V).
 * Characterised by char/characterize.py with ngspice from yarcs_c2sym_f0.rc.spice.
 * Internal energy (pJ per output edge) = supply energy in the edge's window minus
 * C_load * VDD^2 on a rising output (the load's share, left to switching power).
 * Input toggles that leave Y unchanged carry no internal power table here.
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
    cell_leakage_power : 0.238955;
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
      value : 0.118185;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & !Y";
      value : 0.346653;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & Y";
      value : 0.198738;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & !Y";
      value : 0.362049;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & Y";
      value : 0.211794;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & B & Y";
      value : 0.19631;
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
      capacitance : 0.00873277;
      rise_capacitance : 0.00871287;
      fall_capacitance : 0.00873277;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00904617;
      rise_capacitance : 0.00904617;
      fall_capacitance : 0.0090219;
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
            "0.393955, 0.497257, 0.73009, 1.29075", \
            "0.441153, 0.543396, 0.776245, 1.3379", \
            "0.518728, 0.622736, 0.85587, 1.41877", \
            "0.571734, 0.685667, 0.92749, 1.49754");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.483695, 0.574376, 0.759122, 1.17466", \
            "0.543246, 0.633307, 0.818073, 1.23386", \
            "0.695992, 0.789642, 0.979035, 1.39759", \
            "1.09229, 1.19481, 1.39738, 1.82727");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.160979, 0.282281, 0.599221, 1.40653", \
            "0.162475, 0.283084, 0.599259, 1.4063", \
            "0.175539, 0.292316, 0.603075, 1.40722", \
            "0.206946, 0.321261, 0.621203, 1.41524");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.150429, 0.234142, 0.440187, 0.973678", \
            "0.151078, 0.234663, 0.440327, 0.973576", \
            "0.165266, 0.24816, 0.449801, 0.97683", \
            "0.193689, 0.277313, 0.474864, 0.990731");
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
            "0.416919, 0.520778, 0.754323, 1.3151", \
            "0.490071, 0.592185, 0.825197, 1.38699", \
            "0.609174, 0.712027, 0.945565, 1.50946", \
            "0.755862, 0.865718, 1.10228, 1.66929");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.48711, 0.578115, 0.763169, 1.17877", \
            "0.56933, 0.659359, 0.844105, 1.25982", \
            "0.78851, 0.880404, 1.06985, 1.48798", \
            "1.30832, 1.40442, 1.598, 2.02217");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.161136, 0.282383, 0.599413, 1.40677", \
            "0.161636, 0.282686, 0.599139, 1.40626", \
            "0.174087, 0.291553, 0.604294, 1.40827", \
            "0.203652, 0.315959, 0.616226, 1.41425");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.150562, 0.234072, 0.440143, 0.973727", \
            "0.150865, 0.234341, 0.440089, 0.973448", \
            "0.163657, 0.247006, 0.450065, 0.976579", \
            "0.192342, 0.270408, 0.466219, 0.988288");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.054057, 0.0567093, 0.059751, 0.061836", \
            "0.0528432, 0.0549477, 0.058005, 0.060588", \
            "0.0635925, 0.0645102, 0.066738, 0.069654", \
            "0.112598, 0.113486, 0.11538, 0.118728");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.137059, 0.138671, 0.140569, 0.141922", \
            "0.136541, 0.137897, 0.139843, 0.141411", \
            "0.148073, 0.148573, 0.150117, 0.151929", \
            "0.201493, 0.20119, 0.202085, 0.204194");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        related_pin : "B";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0652647, 0.0681114, 0.071388, 0.073434", \
            "0.0625476, 0.0646761, 0.067842, 0.070503", \
            "0.0709101, 0.0717162, 0.07386, 0.076794", \
            "0.119909, 0.119626, 0.12051, 0.123165");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.131271, 0.133025, 0.135029, 0.13636", \
            "0.129991, 0.131391, 0.133402, 0.134993", \
            "0.141309, 0.141631, 0.143055, 0.144868", \
            "0.192406, 0.191308, 0.191308, 0.192638");
        }
        related_pg_pin : VPWR;
      }
    }
  }
}

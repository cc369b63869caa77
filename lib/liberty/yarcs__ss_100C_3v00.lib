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
    cell_leakage_power : 0.238961;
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
      value : 0.118191;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & !Y";
      value : 0.346653;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & Y";
      value : 0.198744;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & !Y";
      value : 0.362055;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & Y";
      value : 0.2118;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & B & Y";
      value : 0.196321;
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
      capacitance : 0.0088753;
      rise_capacitance : 0.0088552;
      fall_capacitance : 0.0088753;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0090626;
      rise_capacitance : 0.0090626;
      fall_capacitance : 0.0090386;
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
            "0.393372, 0.496805, 0.729772, 1.2907", \
            "0.440562, 0.542932, 0.775921, 1.33784", \
            "0.518092, 0.62224, 0.855512, 1.41869", \
            "0.570935, 0.685035, 0.927013, 1.49734");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.483265, 0.574083, 0.758926, 1.17455", \
            "0.542816, 0.633009, 0.817875, 1.23375", \
            "0.695554, 0.789342, 0.978845, 1.3975", \
            "1.09177, 1.19444, 1.39714, 1.82714");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.160376, 0.281818, 0.599096, 1.40733", \
            "0.161891, 0.282608, 0.599132, 1.40709", \
            "0.174982, 0.291863, 0.602941, 1.40801", \
            "0.206334, 0.320815, 0.621058, 1.41601");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.150014, 0.233734, 0.43983, 0.973469", \
            "0.150658, 0.234255, 0.439967, 0.973366", \
            "0.164835, 0.247759, 0.449446, 0.976616", \
            "0.193228, 0.276886, 0.474488, 0.990494");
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
            "0.416319, 0.520306, 0.753998, 1.31505", \
            "0.489473, 0.591713, 0.824869, 1.38694", \
            "0.608541, 0.711528, 0.945203, 1.50939", \
            "0.755116, 0.865141, 1.10185, 1.66915");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.486679, 0.577827, 0.762982, 1.17868", \
            "0.568903, 0.659065, 0.843914, 1.25973", \
            "0.788123, 0.880148, 1.0697, 1.48794", \
            "1.30796, 1.40421, 1.59791, 2.0222");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.160564, 0.281896, 0.599283, 1.40756", \
            "0.1611, 0.282205, 0.59901, 1.40706", \
            "0.173514, 0.291098, 0.604164, 1.40906", \
            "0.203092, 0.315527, 0.616095, 1.41502");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.150093, 0.233678, 0.439791, 0.973516", \
            "0.150414, 0.233945, 0.439736, 0.973237", \
            "0.163181, 0.246589, 0.449708, 0.976364", \
            "0.191901, 0.269998, 0.465858, 0.988066");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0537549, 0.0564129, 0.059457, 0.061536", \
            "0.052542, 0.0546489, 0.057708, 0.060291", \
            "0.0632949, 0.0642111, 0.066441, 0.069354", \
            "0.112293, 0.113179, 0.115071, 0.118419");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.13699, 0.138605, 0.140501, 0.14185", \
            "0.136471, 0.137828, 0.139774, 0.141338", \
            "0.148004, 0.148502, 0.150046, 0.151856", \
            "0.201415, 0.201107, 0.202001, 0.204111");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        related_pin : "B";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0649623, 0.0678153, 0.071097, 0.073143", \
            "0.0622491, 0.0643806, 0.067551, 0.070212", \
            "0.0706209, 0.0714255, 0.073569, 0.076506", \
            "0.119629, 0.119341, 0.120225, 0.12288");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.13119, 0.132948, 0.134952, 0.136283", \
            "0.12991, 0.131311, 0.133324, 0.134915", \
            "0.141234, 0.141553, 0.14298, 0.144791", \
            "0.192337, 0.191233, 0.191233, 0.192565");
        }
        related_pg_pin : VPWR;
      }
    }
  }
}

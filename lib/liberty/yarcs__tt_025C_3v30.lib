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
    cell_leakage_power : 0.0528357;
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
      value : 0.0379972;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & !Y";
      value : 0.0716978;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & Y";
      value : 0.0448595;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & !Y";
      value : 0.0569722;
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
      capacitance : 0.00901733;
      rise_capacitance : 0.00900194;
      fall_capacitance : 0.00901733;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0092213;
      rise_capacitance : 0.0092213;
      fall_capacitance : 0.00919567;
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
            "0.278804, 0.355158, 0.529483, 0.950426", \
            "0.314534, 0.390224, 0.564351, 0.986385", \
            "0.349425, 0.426281, 0.600033, 1.02245", \
            "0.284709, 0.370524, 0.553626, 0.986949");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.353653, 0.420332, 0.556773, 0.86401", \
            "0.41506, 0.481233, 0.617708, 0.92517", \
            "0.577103, 0.646269, 0.78679, 1.0973", \
            "1.00568, 1.08302, 1.23639, 1.55861");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.116665, 0.207545, 0.444811, 1.04784", \
            "0.119853, 0.209469, 0.44523, 1.04777", \
            "0.131412, 0.218066, 0.448811, 1.04881", \
            "0.157884, 0.244662, 0.469633, 1.06329");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.108318, 0.168552, 0.316623, 0.70054", \
            "0.110562, 0.170128, 0.31729, 0.700586", \
            "0.122798, 0.182229, 0.326505, 0.704647", \
            "0.149788, 0.210046, 0.351458, 0.718849");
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
            "0.298802, 0.37551, 0.550339, 0.971349", \
            "0.359978, 0.435354, 0.609466, 1.03164", \
            "0.427935, 0.503352, 0.676492, 1.10005", \
            "0.45301, 0.535742, 0.714405, 1.1441");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.356561, 0.423421, 0.560096, 0.867429", \
            "0.446519, 0.512421, 0.648781, 0.95624", \
            "0.660532, 0.727614, 0.866826, 1.17827", \
            "1.21295, 1.28545, 1.43041, 1.7457");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.116681, 0.207559, 0.444884, 1.04796", \
            "0.119949, 0.209329, 0.445082, 1.04776", \
            "0.129457, 0.216408, 0.448921, 1.05026", \
            "0.154667, 0.239852, 0.464155, 1.06033");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.108329, 0.168432, 0.316625, 0.700637", \
            "0.109418, 0.169404, 0.316959, 0.700458", \
            "0.122039, 0.18054, 0.326601, 0.705959", \
            "0.149773, 0.204651, 0.342224, 0.71372");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0632524, 0.0663277, 0.0701118, 0.0728343", \
            "0.0651526, 0.0671517, 0.0706959, 0.0742071", \
            "0.0923122, 0.0926125, 0.0944823, 0.0978483", \
            "0.1797, 0.181778, 0.187975, 0.197013");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.167744, 0.169308, 0.171354, 0.172848", \
            "0.170422, 0.171428, 0.173373, 0.175144", \
            "0.199483, 0.199184, 0.200237, 0.202046", \
            "0.303117, 0.302744, 0.30387, 0.306771");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        related_pin : "B";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0772705, 0.0805933, 0.0846747, 0.0873675", \
            "0.0763161, 0.0783027, 0.0819126, 0.0855492", \
            "0.100201, 0.100301, 0.101947, 0.105164", \
            "0.18919, 0.190032, 0.194383, 0.201224");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.160139, 0.161856, 0.164035, 0.16552", \
            "0.162105, 0.16312, 0.165155, 0.167005", \
            "0.189483, 0.188859, 0.189655, 0.191361", \
            "0.289831, 0.2879, 0.287082, 0.288315");
        }
        related_pg_pin : VPWR;
      }
    }
  }
}

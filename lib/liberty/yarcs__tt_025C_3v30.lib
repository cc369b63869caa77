/* yarcs__tt_025C_3v30: yarcs cells, corner tt_025C_3v30 (tt models, 25 C, 3.3 V).
 * Characterised by char/characterize.py with ngspice (char/merge.py writes this file).
 * Every cell of cells/topologies.yaml, in its order; each logic cell names the netlist
 * it was characterised from.  Combinational and sequential cells: timing and internal
 * power per arc (the timing_sense from the function/statetable, confirmed by simulation).
 * Internal energy (pJ per output edge) = supply energy in the edge's window minus
 * C_load * VDD^2 on a rising output (the load's share, left to switching power).
 * Input-pin internal_power (pJ per input edge, 1-D over input transition): the input
 * toggles that leave the output unchanged, one group per `when` state (the other inputs
 * and, for a sequential cell, the output).  Energy = what the cell draws from its supply
 * (VPWR and VPB, one source) in the edge's window; the input driver's charge is not in
 * it (that is the pin capacitance).  A negative value is charge the cell returns to the
 * supply (gate coupling on a rising input).  A node left floating in a state keeps what
 * the edge into the state left, so each toggle is measured after every edge into its
 * state and the table holds the largest.  Toggles that switch the output are in the
 * output's tables only.
 * Pin capacitance: charge drawn by the pin over its edges / VDD, largest edge.
 * Leakage: one operating point per reachable state at gmin 1e-18 (spec.yaml
 * characterisation.leak_gmin); below 1e-06 nW (the bench's resolution) it is 0.
 * Tie cells: function "1" / "0", no timing arcs; their DC test is in the cell's comment.
 * Tap and fill cells: area and supply pins only.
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
    area : 3.9072;  /* area from build/gds/yarcs_tap.gds boundary 0.96 x 4.07 */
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

  cell (yarcs_fill_1) {
    area : 1.9536;  /* area from build/gds/yarcs_fill_1.gds boundary 0.48 x 4.07 */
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

  cell (yarcs_fill_2) {
    area : 3.9072;  /* area from build/gds/yarcs_fill_2.gds boundary 0.96 x 4.07 */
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
    area : 21.4896;  /* area from build/gds/yarcs_c2sym_f0.gds boundary 5.28 x 4.07 */
    /* netlist: build/ext/yarcs_c2sym_f0.rc.spice */
    cell_leakage_power : 0.0145444;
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
      value : 0.00448414;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & !Y";
      value : 0.0219822;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & Y";
      value : 0.0121814;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & !Y";
      value : 0.0242976;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & Y";
      value : 0.0121754;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & B & Y";
      value : 0.0121455;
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
      capacitance : 0.00821767;
      rise_capacitance : 0.00820306;
      fall_capacitance : 0.00821767;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!B & !Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0437207, -0.0437992, -0.0438029, -0.0438039");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0442296, 0.0440012, 0.0439312, 0.0438834");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        when : "B & Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0406385, -0.0419842, -0.0424571, -0.0426994");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0482566, 0.0485899, 0.048149, 0.0458195");
        }
        related_pg_pin : VPWR;
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.009601;
      rise_capacitance : 0.009601;
      fall_capacitance : 0.00957158;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!A & !Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0424317, -0.0425436, -0.0426343, -0.0427291");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0461363, 0.0461406, 0.0461512, 0.0461571");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        when : "A & Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0290795, -0.029801, -0.0300891, -0.0302298");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0397148, 0.0391799, 0.0373705, 0.0331828");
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
            "0.276891, 0.353813, 0.528858, 0.950689", \
            "0.313241, 0.389427, 0.56404, 0.986756", \
            "0.348872, 0.426367, 0.600924, 1.02459", \
            "0.287458, 0.37416, 0.558995, 0.99604");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.341827, 0.408048, 0.543693, 0.850536", \
            "0.402915, 0.468667, 0.604283, 0.911301", \
            "0.562195, 0.631087, 0.770824, 1.08079", \
            "0.977616, 1.05578, 1.21056, 1.5356");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.113316, 0.204434, 0.44238, 1.04703", \
            "0.11679, 0.206507, 0.442764, 1.04698", \
            "0.128223, 0.21544, 0.447111, 1.04853", \
            "0.154383, 0.241926, 0.468689, 1.06563");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.103715, 0.163549, 0.312111, 0.698194", \
            "0.106114, 0.165198, 0.312765, 0.698227", \
            "0.118445, 0.177609, 0.322068, 0.702172", \
            "0.146365, 0.206864, 0.349395, 0.71944");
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
            "0.29557, 0.372516, 0.54707, 0.967622", \
            "0.356707, 0.432398, 0.606514, 1.02853", \
            "0.428007, 0.503655, 0.676731, 1.1", \
            "0.465564, 0.548125, 0.725902, 1.15353");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.343845, 0.410014, 0.545137, 0.851193", \
            "0.434828, 0.500027, 0.635018, 0.941315", \
            "0.647363, 0.713888, 0.851747, 1.16189", \
            "1.18831, 1.26033, 1.4035, 1.71631");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.113386, 0.204479, 0.442486, 1.04715", \
            "0.116636, 0.206339, 0.442689, 1.04697", \
            "0.125802, 0.212789, 0.44559, 1.04898", \
            "0.149433, 0.234533, 0.459055, 1.05611");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.103838, 0.163711, 0.312357, 0.698356", \
            "0.105187, 0.164815, 0.312695, 0.698195", \
            "0.117856, 0.175781, 0.321564, 0.703213", \
            "0.144513, 0.198871, 0.336234, 0.70942");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0596013, 0.0628435, 0.0670065, 0.070125", \
            "0.061775, 0.0638504, 0.0675807, 0.0713427", \
            "0.0899296, 0.0903009, 0.0923373, 0.0959343", \
            "0.178679, 0.181292, 0.189189, 0.201161");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.166747, 0.168615, 0.171105, 0.173007", \
            "0.169578, 0.170834, 0.173137, 0.175257", \
            "0.199585, 0.199431, 0.200736, 0.202849", \
            "0.304925, 0.305279, 0.30777, 0.312485");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        related_pin : "B";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.073226, 0.0764808, 0.0802395, 0.0823977", \
            "0.0722106, 0.0741154, 0.0775698, 0.0808731", \
            "0.0964072, 0.0964478, 0.0980496, 0.101115", \
            "0.187174, 0.187598, 0.190588, 0.194914");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.161355, 0.163056, 0.164865, 0.165855", \
            "0.163471, 0.164467, 0.166311, 0.167781", \
            "0.19113, 0.190527, 0.191346, 0.192902", \
            "0.291358, 0.289358, 0.288429, 0.289363");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_inv_x1) {
    area : 5.8608;  /* area from build/gds/yarcs_inv_x1.gds boundary 1.44 x 4.07 */
    /* netlist: build/ext/yarcs_inv_x1.rc.spice */
    cell_leakage_power : 0.0060807;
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
      when : "!A";
      value : 0.0121407;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 2.06715e-05;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00471012;
      rise_capacitance : 0.00471012;
      fall_capacitance : 0.00470967;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.08;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0830512, 0.15108, 0.319656, 0.737414", \
            "0.14799, 0.24905, 0.42404, 0.838528", \
            "0.273069, 0.421349, 0.676262, 1.12743", \
            "0.580127, 0.818952, 1.20599, 1.8794");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0607885, 0.114119, 0.234857, 0.534488", \
            "0.0727028, 0.165544, 0.317648, 0.615923", \
            "0.0477312, 0.19299, 0.430326, 0.833726", \
            "-0.11865, 0.11263, 0.491992, 1.13002");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0601743, 0.148104, 0.390618, 0.996913", \
            "0.10855, 0.200396, 0.403711, 0.996913", \
            "0.200624, 0.32232, 0.555345, 1.05753", \
            "0.428891, 0.619951, 0.931425, 1.53937");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0475761, 0.0987491, 0.254107, 0.64857", \
            "0.100378, 0.166628, 0.289418, 0.6492", \
            "0.204686, 0.307546, 0.4754, 0.786037", \
            "0.456582, 0.64089, 0.91128, 1.35513");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0411464, 0.0421337, 0.0435963, 0.0445863", \
            "0.0535738, 0.0497472, 0.046893, 0.0457182", \
            "0.0953769, 0.0854545, 0.0736923, 0.0621555", \
            "0.237852, 0.219898, 0.192453, 0.156928");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "-0.00935151, -0.00802649, -0.00690419, -0.00632742", \
            "0.00140202, -0.00218833, -0.00417895, -0.00509985", \
            "0.0425703, 0.0312587, 0.0189497, 0.00881757", \
            "0.184728, 0.164538, 0.13283, 0.0935999");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_inv_x2) {
    area : 9.768;  /* area from build/gds/yarcs_inv_x2.gds boundary 2.4 x 4.07 */
    /* netlist: build/ext/yarcs_inv_x2.rc.spice */
    cell_leakage_power : 0.0121757;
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
      when : "!A";
      value : 0.0242976;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 5.37996e-05;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00972703;
      rise_capacitance : 0.00972703;
      fall_capacitance : 0.00971573;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.08;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.067403, 0.105035, 0.190404, 0.401654", \
            "0.122659, 0.18413, 0.294818, 0.504564", \
            "0.233183, 0.327167, 0.486913, 0.777523", \
            "0.516038, 0.667344, 0.921637, 1.35326");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.046324, 0.0801342, 0.141632, 0.292213", \
            "0.0472731, 0.106112, 0.205988, 0.374904", \
            "0.00772493, 0.099614, 0.254989, 0.520192", \
            "-0.18212, -0.0369306, 0.210464, 0.632904");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0474372, 0.0862476, 0.205883, 0.51427", \
            "0.0863068, 0.142148, 0.245662, 0.519062", \
            "0.168929, 0.244213, 0.383332, 0.654347", \
            "0.378313, 0.500842, 0.703605, 1.06424");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0378731, 0.0618349, 0.132684, 0.330702", \
            "0.0832807, 0.124171, 0.197431, 0.353532", \
            "0.176154, 0.244525, 0.351699, 0.543795", \
            "0.40794, 0.530485, 0.719157, 1.01272");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0773464, 0.0779011, 0.0803814, 0.0830577", \
            "0.104828, 0.0987343, 0.092301, 0.0879186", \
            "0.191318, 0.177694, 0.15844, 0.135482", \
            "0.479203, 0.457241, 0.418744, 0.361069");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "-0.0258038, -0.0241678, -0.0216433, -0.0198727", \
            "-0.000491462, -0.00706339, -0.0124582, -0.0154819", \
            "0.0852925, 0.0697924, 0.0477553, 0.0249835", \
            "0.3729, 0.348275, 0.30433, 0.23711");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_inv_x4) {
    area : 15.6288;  /* area from build/gds/yarcs_inv_x4.gds boundary 3.84 x 4.07 */
    /* netlist: build/ext/yarcs_inv_x4.rc.spice */
    cell_leakage_power : 0.0243337;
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
      when : "!A";
      value : 0.0485658;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.00010168;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0193782;
      rise_capacitance : 0.0193782;
      fall_capacitance : 0.0193765;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.08;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.063209, 0.0857655, 0.129758, 0.238865", \
            "0.115505, 0.151283, 0.21966, 0.344872", \
            "0.221741, 0.27735, 0.378153, 0.560433", \
            "0.49791, 0.58668, 0.749193, 1.03322");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0426648, 0.0628569, 0.0982191, 0.175559", \
            "0.0402944, 0.075017, 0.138242, 0.250315", \
            "-0.0036881, 0.0503876, 0.149239, 0.323218", \
            "-0.200536, -0.115755, 0.0410159, 0.318565");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0441755, 0.0621139, 0.118573, 0.278177", \
            "0.0795694, 0.110732, 0.175378, 0.305584", \
            "0.159184, 0.20341, 0.285316, 0.452227", \
            "0.362278, 0.433846, 0.564837, 0.79124");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0345327, 0.0485197, 0.0803747, 0.178369", \
            "0.0776876, 0.101936, 0.146608, 0.231816", \
            "0.166337, 0.207851, 0.278123, 0.398404", \
            "0.391273, 0.464436, 0.591029, 0.794329");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.155644, 0.155582, 0.158608, 0.163875", \
            "0.211968, 0.204161, 0.193684, 0.183503", \
            "0.385113, 0.369164, 0.342091, 0.304639", \
            "0.957106, 0.932715, 0.885116, 0.80285");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "-0.0503702, -0.0485727, -0.0444497, -0.0399782", \
            "0.0025357, -0.00617288, -0.0165809, -0.0241881", \
            "0.174456, 0.156429, 0.125348, 0.0837263", \
            "0.746021, 0.718809, 0.665115, 0.570514");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_buf_x1) {
    area : 9.768;  /* area from build/gds/yarcs_buf_x1.gds boundary 2.4 x 4.07 */
    /* netlist: build/ext/yarcs_buf_x1.rc.spice */
    cell_leakage_power : 0.0121614;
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
      when : "!A";
      value : 0.0121614;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.0121615;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00453224;
      rise_capacitance : 0.00453224;
      fall_capacitance : 0.00453221;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "A";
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
            "0.134971, 0.204826, 0.372788, 0.789605", \
            "0.168229, 0.238933, 0.407243, 0.824118", \
            "0.178183, 0.254739, 0.423191, 0.839855", \
            "0.0785363, 0.170459, 0.351119, 0.78272");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.149881, 0.205592, 0.327638, 0.627215", \
            "0.229629, 0.288493, 0.412366, 0.71185", \
            "0.37519, 0.439685, 0.565766, 0.866507", \
            "0.716903, 0.798566, 0.94194, 1.2561");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0566001, 0.15044, 0.392206, 0.998184", \
            "0.0647973, 0.153817, 0.393365, 0.998184", \
            "0.0815078, 0.165883, 0.397798, 1.00037", \
            "0.113963, 0.204233, 0.431175, 1.02891");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0457365, 0.104519, 0.258071, 0.651477", \
            "0.0538026, 0.110886, 0.260527, 0.651573", \
            "0.0702952, 0.123902, 0.266975, 0.655433", \
            "0.111172, 0.168503, 0.305022, 0.680089");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0281318, 0.029369, 0.0302082, 0.0305283", \
            "0.0390215, 0.0390218, 0.0395736, 0.0400389", \
            "0.0819991, 0.0792841, 0.0778503, 0.0774477", \
            "0.233367, 0.226588, 0.218793, 0.211405");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0756815, 0.0767979, 0.0774286, 0.0777021", \
            "0.0878434, 0.0879414, 0.0884545, 0.0887994", \
            "0.130752, 0.128443, 0.127579, 0.12731", \
            "0.282272, 0.274515, 0.267261, 0.261134");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_buf_x2) {
    area : 13.6752;  /* area from build/gds/yarcs_buf_x2.gds boundary 3.36 x 4.07 */
    /* netlist: build/ext/yarcs_buf_x2.rc.spice */
    cell_leakage_power : 0.0182429;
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
      when : "!A";
      value : 0.012182;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.0243039;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00453279;
      rise_capacitance : 0.00453212;
      fall_capacitance : 0.00453279;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "A";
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
            "0.148176, 0.189167, 0.276609, 0.487482", \
            "0.199091, 0.242246, 0.329913, 0.540249", \
            "0.23381, 0.282304, 0.373846, 0.582818", \
            "0.178549, 0.236254, 0.343589, 0.562841");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.171662, 0.209075, 0.279196, 0.432683", \
            "0.266112, 0.30485, 0.37659, 0.530242", \
            "0.432633, 0.476427, 0.553504, 0.710219", \
            "0.815929, 0.871221, 0.964883, 1.13682");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0455261, 0.090666, 0.209221, 0.516022", \
            "0.0541888, 0.098666, 0.212634, 0.516533", \
            "0.0706883, 0.11754, 0.224521, 0.520194", \
            "0.111263, 0.159052, 0.268833, 0.551939");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0423408, 0.0739139, 0.147148, 0.338369", \
            "0.0510178, 0.0813121, 0.15176, 0.339396", \
            "0.0703293, 0.100902, 0.16755, 0.347905", \
            "0.115411, 0.151543, 0.218422, 0.38441");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0585047, 0.0594775, 0.0615417, 0.0631818", \
            "0.0716615, 0.069758, 0.0694221, 0.0703692", \
            "0.120388, 0.114243, 0.109534, 0.107082", \
            "0.29135, 0.276081, 0.262522, 0.248965");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.108834, 0.108931, 0.11016, 0.111173", \
            "0.122953, 0.12004, 0.119549, 0.12013", \
            "0.172593, 0.164495, 0.159936, 0.157941", \
            "0.343042, 0.326033, 0.310107, 0.297619");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_buf_x4) {
    area : 19.536;  /* area from build/gds/yarcs_buf_x4.gds boundary 4.8 x 4.07 */
    /* netlist: build/ext/yarcs_buf_x4.rc.spice */
    cell_leakage_power : 0.0304304;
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
      when : "!A";
      value : 0.0122474;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.0486133;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00453409;
      rise_capacitance : 0.00453367;
      fall_capacitance : 0.00453409;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "A";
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
            "0.199018, 0.225366, 0.27843, 0.391167", \
            "0.272848, 0.299456, 0.352871, 0.464743", \
            "0.349619, 0.379074, 0.437402, 0.55334", \
            "0.368738, 0.404634, 0.472293, 0.604589");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.239524, 0.264884, 0.313472, 0.407045", \
            "0.346455, 0.371499, 0.419422, 0.512586", \
            "0.550591, 0.579571, 0.632899, 0.732437", \
            "1.00345, 1.03847, 1.10293, 1.21797");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0513676, 0.0774856, 0.136426, 0.285538", \
            "0.0576643, 0.0838496, 0.141466, 0.287392", \
            "0.0801938, 0.105102, 0.163618, 0.30217", \
            "0.132147, 0.156853, 0.215453, 0.353219");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0569497, 0.075793, 0.116308, 0.209689", \
            "0.0606831, 0.0788327, 0.118551, 0.210895", \
            "0.08692, 0.106083, 0.144551, 0.231847", \
            "0.139331, 0.162017, 0.203932, 0.287752");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.139669, 0.136331, 0.13532, 0.137188", \
            "0.158261, 0.151816, 0.146589, 0.144296", \
            "0.227337, 0.212503, 0.199129, 0.187935", \
            "0.450476, 0.423274, 0.389684, 0.359254");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.205386, 0.195937, 0.190138, 0.189166", \
            "0.21873, 0.207706, 0.199219, 0.195933", \
            "0.290892, 0.273261, 0.253028, 0.240077", \
            "0.507058, 0.482377, 0.44283, 0.405903");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_tiehi) {
    area : 5.8608;  /* area from build/gds/yarcs_tiehi.gds boundary 1.44 x 4.07 */
    /* netlist: build/ext/yarcs_tiehi.rc.spice */
    /* DC test (spec.yaml characterisation.tie_dc): sourcing 10 uA, HI = 3.2437 V, 56.3 mV from VPWR (limit 100 mV); the limit is reached at 17.6 uA */
    cell_leakage_power : 0;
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
      value : 0;
      related_pg_pin : VPWR;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }

  cell (yarcs_tielo) {
    area : 5.8608;  /* area from build/gds/yarcs_tielo.gds boundary 1.44 x 4.07 */
    /* netlist: build/ext/yarcs_tielo.rc.spice */
    /* DC test (spec.yaml characterisation.tie_dc): sinking 10 uA, LO = 0.0294 V, 29.4 mV from VGND (limit 100 mV); the limit is reached at 33.1 uA */
    cell_leakage_power : 0;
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
      value : 0;
      related_pg_pin : VPWR;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
}

/* yarcs__ss_100C_3v00: yarcs cells, corner ss_100C_3v00 (ss models, 100 C, 3.0 V).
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
    cell_leakage_power : 0.207196;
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
      value : 0.0904056;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & !Y";
      value : 0.305742;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & Y";
      value : 0.171737;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & !Y";
      value : 0.335046;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & Y";
      value : 0.171292;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & B & Y";
      value : 0.168951;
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
      capacitance : 0.00807523;
      rise_capacitance : 0.00805567;
      fall_capacitance : 0.00807523;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!B & !Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.035481, -0.035544, -0.0355476, -0.0355485");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0360459, 0.0358014, 0.0357177, 0.0356631");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        when : "B & Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0325668, -0.0339036, -0.0343779, -0.034623");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.039216, 0.039411, 0.0395172, 0.0372312");
        }
        related_pg_pin : VPWR;
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0094402;
      rise_capacitance : 0.0094402;
      fall_capacitance : 0.00941383;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!A & !Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0342366, -0.0343161, -0.034392, -0.0344772");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0374586, 0.0374199, 0.0374232, 0.037428");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        when : "A & Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0236083, -0.0242948, -0.0245712, -0.0247085");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0327627, 0.0325308, 0.0317202, 0.0275104");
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
            "0.39032, 0.494563, 0.728463, 1.29048", \
            "0.437926, 0.540995, 0.774687, 1.3375", \
            "0.515924, 0.620911, 0.85504, 1.41915", \
            "0.570413, 0.68561, 0.92913, 1.50222");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.46947, 0.559983, 0.744162, 1.15952", \
            "0.528949, 0.618841, 0.802971, 1.21853", \
            "0.679975, 0.773602, 0.962359, 1.38054", \
            "1.06696, 1.17019, 1.37329, 1.80428");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.155911, 0.277457, 0.595319, 1.40521", \
            "0.157371, 0.278148, 0.595346, 1.40498", \
            "0.170515, 0.287915, 0.599716, 1.40613", \
            "0.201514, 0.316622, 0.618252, 1.41594");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.14422, 0.227587, 0.434282, 0.970312", \
            "0.144803, 0.228133, 0.43443, 0.970205", \
            "0.159008, 0.241838, 0.443935, 0.973352", \
            "0.187766, 0.271564, 0.469708, 0.987982");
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
            "0.411888, 0.516279, 0.749604, 1.31001", \
            "0.48483, 0.587394, 0.820435, 1.38213", \
            "0.605516, 0.708886, 0.94238, 1.50654", \
            "0.759975, 0.870269, 1.10659, 1.67271");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.471765, 0.562322, 0.745817, 1.16011", \
            "0.555109, 0.644587, 0.827913, 1.24241", \
            "0.773623, 0.865056, 1.05317, 1.4704", \
            "1.28675, 1.38283, 1.57528, 1.99786");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.156041, 0.277668, 0.5956, 1.40546", \
            "0.156776, 0.278028, 0.595337, 1.40497", \
            "0.168594, 0.286118, 0.599839, 1.40681", \
            "0.197256, 0.30977, 0.61073, 1.41083");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.144279, 0.227727, 0.434575, 0.97049", \
            "0.144644, 0.22816, 0.434528, 0.970213", \
            "0.157572, 0.240305, 0.444095, 0.973326", \
            "0.186243, 0.263944, 0.459588, 0.983512");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0507057, 0.0534939, 0.056838, 0.059235", \
            "0.0495993, 0.0517947, 0.055041, 0.057852", \
            "0.0607194, 0.0616521, 0.063963, 0.067011", \
            "0.110654, 0.111743, 0.114246, 0.118143");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.136151, 0.137979, 0.140208, 0.141869", \
            "0.135635, 0.137183, 0.139411, 0.141249", \
            "0.147518, 0.148114, 0.149836, 0.151864", \
            "0.201641, 0.20155, 0.202851, 0.205515");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        related_pin : "B";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0617079, 0.0645138, 0.067521, 0.069126", \
            "0.0588891, 0.0609357, 0.063924, 0.066258", \
            "0.0673359, 0.0680949, 0.070182, 0.072957", \
            "0.116816, 0.116234, 0.116748, 0.118995");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.132247, 0.133976, 0.135649, 0.136559", \
            "0.130971, 0.132323, 0.134108, 0.135336", \
            "0.142303, 0.142613, 0.143989, 0.145602", \
            "0.193478, 0.192358, 0.192361, 0.193612");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_inv_x1) {
    area : 5.8608;  /* area from build/gds/yarcs_inv_x1.gds boundary 1.44 x 4.07 */
    /* netlist: build/ext/yarcs_inv_x1.rc.spice */
    cell_leakage_power : 0.0848832;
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
      value : 0.167624;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.00214298;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00462247;
      rise_capacitance : 0.00462247;
      fall_capacitance : 0.004622;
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
            "0.100052, 0.191965, 0.416613, 0.972812", \
            "0.17091, 0.296312, 0.520685, 1.07587", \
            "0.2896, 0.47614, 0.796222, 1.36388", \
            "0.559299, 0.854099, 1.33918, 2.19354");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0803222, 0.147907, 0.311221, 0.716179", \
            "0.11107, 0.222793, 0.402004, 0.806273", \
            "0.120476, 0.296507, 0.583314, 1.05537", \
            "0.0399037, 0.323764, 0.785518, 1.55715");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0738337, 0.199634, 0.524688, 1.33728", \
            "0.132373, 0.24121, 0.528031, 1.33728", \
            "0.231047, 0.388696, 0.669033, 1.36483", \
            "0.477336, 0.710261, 1.11167, 1.85866");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0548035, 0.134493, 0.353514, 0.901386", \
            "0.114252, 0.196164, 0.370458, 0.901386", \
            "0.22644, 0.349025, 0.558337, 0.982283", \
            "0.493106, 0.707568, 1.02807, 1.58415");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0335973, 0.0350028, 0.036207, 0.036852", \
            "0.0386265, 0.0370161, 0.036483, 0.036738", \
            "0.0589542, 0.0530577, 0.046959, 0.042189", \
            "0.131528, 0.11918, 0.102195, 0.082374");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "-0.0074172, -0.00592056, -0.00499155, -0.00455628", \
            "-0.00349683, -0.00460872, -0.00470799, -0.00450966", \
            "0.0164034, 0.0101027, 0.0043851, 0.000386652", \
            "0.0889773, 0.0757221, 0.0569958, 0.0368709");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_inv_x2) {
    area : 9.768;  /* area from build/gds/yarcs_inv_x2.gds boundary 2.4 x 4.07 */
    /* netlist: build/ext/yarcs_inv_x2.rc.spice */
    cell_leakage_power : 0.168518;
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
      value : 0.332913;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.00412257;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00954093;
      rise_capacitance : 0.00954093;
      fall_capacitance : 0.0095406;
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
            "0.082339, 0.129211, 0.243725, 0.524658", \
            "0.137471, 0.216174, 0.349811, 0.62801", \
            "0.238689, 0.35573, 0.559346, 0.917604", \
            "0.477391, 0.664686, 0.98032, 1.52621");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0631701, 0.101803, 0.18475, 0.388322", \
            "0.0795901, 0.150724, 0.269965, 0.478796", \
            "0.0702886, 0.182713, 0.370887, 0.690459", \
            "-0.0404685, 0.13935, 0.443135, 0.95629");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0539142, 0.110658, 0.27514, 0.686738", \
            "0.102652, 0.172639, 0.302568, 0.686717", \
            "0.19056, 0.285161, 0.463767, 0.798139", \
            "0.411667, 0.561858, 0.812576, 1.2801");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0431993, 0.0773028, 0.183696, 0.458905", \
            "0.0928083, 0.14349, 0.232048, 0.466331", \
            "0.191415, 0.271488, 0.403279, 0.64005", \
            "0.431417, 0.575342, 0.795743, 1.15042");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0618543, 0.0637035, 0.066402, 0.068415", \
            "0.0740508, 0.0710613, 0.068844, 0.068514", \
            "0.117071, 0.108439, 0.097473, 0.086259", \
            "0.265012, 0.249189, 0.223653, 0.188985");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "-0.0216836, -0.0192009, -0.0167761, -0.0153401", \
            "-0.0112419, -0.013925, -0.0151077, -0.0149769", \
            "0.0313986, 0.0220074, 0.0105237, 0.000460014", \
            "0.179457, 0.162687, 0.134677, 0.0966831");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_inv_x4) {
    area : 15.6288;  /* area from build/gds/yarcs_inv_x4.gds boundary 3.84 x 4.07 */
    /* netlist: build/ext/yarcs_inv_x4.rc.spice */
    cell_leakage_power : 0.33705;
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
      value : 0.665841;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.00825957;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0190272;
      rise_capacitance : 0.0190272;
      fall_capacitance : 0.019026;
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
            "0.0771061, 0.102604, 0.161835, 0.306631", \
            "0.128022, 0.173551, 0.259428, 0.411515", \
            "0.223878, 0.292575, 0.418755, 0.650634", \
            "0.453575, 0.563363, 0.763869, 1.11669");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0583835, 0.0820306, 0.125399, 0.229828", \
            "0.0707412, 0.112646, 0.188931, 0.320515", \
            "0.0558042, 0.121984, 0.242045, 0.451897", \
            "-0.0641422, 0.0411417, 0.234073, 0.572815");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0493097, 0.0754808, 0.156728, 0.368533", \
            "0.0935822, 0.134316, 0.209028, 0.383714", \
            "0.177928, 0.23252, 0.338589, 0.545877", \
            "0.391109, 0.479471, 0.638754, 0.923557");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0402462, 0.05565, 0.105207, 0.245818", \
            "0.0858745, 0.115296, 0.171396, 0.28006", \
            "0.179881, 0.228166, 0.311545, 0.462548", \
            "0.410873, 0.49756, 0.645228, 0.883921");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.124081, 0.125982, 0.130248, 0.13503", \
            "0.149771, 0.145688, 0.141099, 0.138531", \
            "0.236747, 0.226209, 0.209814, 0.189285", \
            "0.532254, 0.514263, 0.480909, 0.42798");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "-0.042726, -0.0396564, -0.0350247, -0.0310935", \
            "-0.0201059, -0.0241267, -0.0275408, -0.0283108", \
            "0.0662829, 0.0549201, 0.0370248, 0.0165188", \
            "0.361962, 0.343092, 0.307287, 0.248729");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_buf_x1) {
    area : 9.768;  /* area from build/gds/yarcs_buf_x1.gds boundary 2.4 x 4.07 */
    /* netlist: build/ext/yarcs_buf_x1.rc.spice */
    cell_leakage_power : 0.169767;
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
      value : 0.169767;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.169767;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0044447;
      rise_capacitance : 0.0044447;
      fall_capacitance : 0.0044446;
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
            "0.178471, 0.272434, 0.496233, 1.05154", \
            "0.232976, 0.328373, 0.552684, 1.10844", \
            "0.28093, 0.381835, 0.606152, 1.16283", \
            "0.272866, 0.394914, 0.633199, 1.19903");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.19413, 0.269578, 0.434588, 0.839524", \
            "0.282002, 0.360911, 0.526955, 0.932086", \
            "0.426918, 0.511893, 0.682137, 1.09008", \
            "0.745488, 0.85006, 1.03695, 1.4526");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0774113, 0.203101, 0.527121, 1.33939", \
            "0.0857622, 0.206682, 0.527641, 1.3394", \
            "0.104783, 0.217544, 0.531645, 1.3415", \
            "0.144566, 0.262102, 0.563191, 1.35888");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0631712, 0.145426, 0.359108, 0.905494", \
            "0.0714525, 0.151004, 0.360246, 0.905523", \
            "0.0883883, 0.164784, 0.368894, 0.90959", \
            "0.132121, 0.210088, 0.402176, 0.926157");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0238287, 0.025083, 0.0257571, 0.025992", \
            "0.0275622, 0.0281223, 0.0288882, 0.02937", \
            "0.0480654, 0.047244, 0.047238, 0.047538", \
            "0.125066, 0.121414, 0.117978, 0.115956");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0622179, 0.0633258, 0.0638934, 0.0641232", \
            "0.066642, 0.0672774, 0.0679827, 0.068373", \
            "0.0872523, 0.0866682, 0.0868305, 0.0871158", \
            "0.163642, 0.159871, 0.157008, 0.155514");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_buf_x2) {
    area : 13.6752;  /* area from build/gds/yarcs_buf_x2.gds boundary 3.36 x 4.07 */
    /* netlist: build/ext/yarcs_buf_x2.rc.spice */
    cell_leakage_power : 0.253392;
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
      value : 0.171738;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.335046;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0044445;
      rise_capacitance : 0.0044445;
      fall_capacitance : 0.00444437;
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
            "0.194197, 0.250417, 0.367738, 0.648478", \
            "0.26637, 0.324332, 0.441745, 0.722319", \
            "0.341938, 0.407454, 0.529541, 0.809831", \
            "0.385178, 0.4638, 0.60643, 0.89611");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.223231, 0.274276, 0.369339, 0.57694", \
            "0.325076, 0.376475, 0.47184, 0.679659", \
            "0.498038, 0.555888, 0.659037, 0.871318", \
            "0.864898, 0.93647, 1.05738, 1.28295");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0619489, 0.122676, 0.280642, 0.689723", \
            "0.0701779, 0.129772, 0.282884, 0.689834", \
            "0.0895455, 0.15135, 0.295575, 0.694008", \
            "0.134292, 0.201931, 0.344888, 0.720558");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0574513, 0.101583, 0.203782, 0.469535", \
            "0.0633944, 0.106029, 0.205876, 0.469936", \
            "0.0859721, 0.128834, 0.224916, 0.479934", \
            "0.134408, 0.181582, 0.274346, 0.510403");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.048189, 0.0495408, 0.051519, 0.052842", \
            "0.0527538, 0.0523278, 0.053175, 0.05454", \
            "0.0759894, 0.072993, 0.071325, 0.071178", \
            "0.162878, 0.154286, 0.147027, 0.141303");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0882975, 0.0890589, 0.0906075, 0.0916128", \
            "0.0930162, 0.0922596, 0.0930774, 0.0942048", \
            "0.117209, 0.113207, 0.111612, 0.111566", \
            "0.203475, 0.19336, 0.185698, 0.180869");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_buf_x4) {
    area : 19.536;  /* area from build/gds/yarcs_buf_x4.gds boundary 4.8 x 4.07 */
    /* netlist: build/ext/yarcs_buf_x4.rc.spice */
    cell_leakage_power : 0.421915;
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
      value : 0.175859;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.667971;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0044462;
      rise_capacitance : 0.0044462;
      fall_capacitance : 0.00444617;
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
            "0.260582, 0.297581, 0.370317, 0.521694", \
            "0.350214, 0.386781, 0.458703, 0.609272", \
            "0.477237, 0.517875, 0.597292, 0.753038", \
            "0.608225, 0.656654, 0.74906, 0.924908");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.315056, 0.349772, 0.416052, 0.542699", \
            "0.422101, 0.456457, 0.522177, 0.648604", \
            "0.648544, 0.686806, 0.757349, 0.889897", \
            "1.09669, 1.14277, 1.22667, 1.37667");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0707001, 0.106449, 0.184543, 0.381793", \
            "0.0739214, 0.10918, 0.18657, 0.382566", \
            "0.0996304, 0.135425, 0.213261, 0.39866", \
            "0.156405, 0.191852, 0.27398, 0.453679");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0761961, 0.102213, 0.159174, 0.28868", \
            "0.0764371, 0.102954, 0.159831, 0.289071", \
            "0.105461, 0.131251, 0.185492, 0.308799", \
            "0.162311, 0.191999, 0.247933, 0.366111");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.112414, 0.110581, 0.110856, 0.113208", \
            "0.118244, 0.115105, 0.113316, 0.113949", \
            "0.152794, 0.144537, 0.137397, 0.13257", \
            "0.268495, 0.250848, 0.232101, 0.215646");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.161603, 0.155843, 0.15346, 0.154107", \
            "0.164404, 0.158073, 0.15466, 0.154738", \
            "0.201418, 0.190206, 0.179758, 0.174067", \
            "0.313782, 0.296584, 0.273023, 0.254581");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_tiehi) {
    area : 5.8608;  /* area from build/gds/yarcs_tiehi.gds boundary 1.44 x 4.07 */
    /* netlist: build/ext/yarcs_tiehi.rc.spice */
    /* DC test (spec.yaml characterisation.tie_dc): sourcing 10 uA, HI = 2.9236 V, 76.4 mV from VPWR (limit 100 mV); the limit is reached at 13.0 uA */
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
    /* DC test (spec.yaml characterisation.tie_dc): sinking 10 uA, LO = 0.0427 V, 42.7 mV from VGND (limit 100 mV); the limit is reached at 22.9 uA */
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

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

  cell (yarcs_fill_1) {
    area : 1.9536;  /* area from lib/lef/yarcs.lef SIZE 0.48 x 4.07 */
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
    /* netlist: build/ext/yarcs_c2sym_f0.rc.spice */
    cell_leakage_power : 0.207191;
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
      value : 0.0903999;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & !Y";
      value : 0.305736;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & Y";
      value : 0.171732;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & !Y";
      value : 0.335043;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & Y";
      value : 0.171286;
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
      capacitance : 0.0082007;
      rise_capacitance : 0.00818347;
      fall_capacitance : 0.0082007;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!B & !Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.035529, -0.0355905, -0.035595, -0.0355959");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0361041, 0.0358515, 0.0357666, 0.035712");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        when : "B & Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0325266, -0.0339, -0.0343911, -0.0346464");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0395976, 0.0397998, 0.0399072, 0.0372822");
        }
        related_pg_pin : VPWR;
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0093279;
      rise_capacitance : 0.0093279;
      fall_capacitance : 0.00929867;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!A & !Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0356937, -0.0357741, -0.0358482, -0.035934");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0389283, 0.0388785, 0.0388827, 0.0388872");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        when : "A & Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0242729, -0.0249935, -0.0252892, -0.0254344");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.033858, 0.0336246, 0.0327966, 0.0284472");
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
            "0.390082, 0.494549, 0.728593, 1.29074", \
            "0.437798, 0.541075, 0.774879, 1.33782", \
            "0.516305, 0.621556, 0.855786, 1.41998", \
            "0.571438, 0.686938, 0.93044, 1.50344");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.465907, 0.556686, 0.740966, 1.15618", \
            "0.525499, 0.615648, 0.799871, 1.21528", \
            "0.676297, 0.770181, 0.959079, 1.37714", \
            "1.06287, 1.16645, 1.36987, 1.80085");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.154418, 0.275706, 0.59334, 1.40296", \
            "0.155796, 0.276427, 0.593384, 1.40273", \
            "0.16895, 0.286182, 0.597743, 1.40388", \
            "0.199752, 0.314766, 0.616022, 1.41345");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.143046, 0.22633, 0.432414, 0.967047", \
            "0.14366, 0.226859, 0.432562, 0.966948", \
            "0.158089, 0.240727, 0.442262, 0.970147", \
            "0.187141, 0.270779, 0.468475, 0.985079");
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
            "0.411934, 0.516634, 0.750452, 1.31146", \
            "0.485113, 0.587982, 0.82136, 1.38354", \
            "0.606688, 0.710406, 0.944247, 1.5087", \
            "0.761861, 0.872551, 1.10901, 1.67529");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.468366, 0.559244, 0.743096, 1.15753", \
            "0.551847, 0.641675, 0.825304, 1.23992", \
            "0.769851, 0.861596, 1.04997, 1.46725", \
            "1.28202, 1.37838, 1.57096, 1.99351");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.154556, 0.275908, 0.593604, 1.40321", \
            "0.155126, 0.276228, 0.593346, 1.40272", \
            "0.167199, 0.284655, 0.598121, 1.4046", \
            "0.195614, 0.308155, 0.60888, 1.40895");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.143015, 0.226412, 0.432661, 0.967186", \
            "0.143423, 0.226749, 0.43262, 0.9669", \
            "0.156508, 0.239338, 0.442436, 0.970111", \
            "0.185605, 0.263053, 0.458165, 0.980624");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0496167, 0.0523785, 0.055728, 0.05814", \
            "0.0485157, 0.0506805, 0.053919, 0.056739", \
            "0.0596343, 0.060528, 0.062802, 0.065841", \
            "0.109826, 0.110833, 0.113133, 0.116907");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.135992, 0.137785, 0.139982, 0.141602", \
            "0.135509, 0.137018, 0.139208, 0.141006", \
            "0.147478, 0.148016, 0.14969, 0.151676", \
            "0.201754, 0.201614, 0.202873, 0.205486");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        related_pin : "B";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0592665, 0.0620853, 0.065253, 0.06708", \
            "0.056493, 0.058557, 0.061635, 0.064137", \
            "0.0650568, 0.0657918, 0.067881, 0.070725", \
            "0.11473, 0.114074, 0.114495, 0.11667");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.132804, 0.134562, 0.136372, 0.137429", \
            "0.131593, 0.132966, 0.134849, 0.136213", \
            "0.143117, 0.14339, 0.144776, 0.146459", \
            "0.194451, 0.19326, 0.193216, 0.19446");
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
      capacitance : 0.0047363;
      rise_capacitance : 0.0047363;
      fall_capacitance : 0.0047358;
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
            "0.100599, 0.192553, 0.417212, 0.973337", \
            "0.17162, 0.296888, 0.521216, 1.07635", \
            "0.290473, 0.476811, 0.796778, 1.36431", \
            "0.560535, 0.854958, 1.33983, 2.19405");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0808521, 0.148413, 0.311763, 0.716735", \
            "0.111738, 0.223335, 0.402501, 0.806804", \
            "0.121356, 0.297165, 0.583877, 1.05587", \
            "0.041164, 0.32469, 0.78624, 1.55776");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0740354, 0.199899, 0.524754, 1.33688", \
            "0.132819, 0.241353, 0.528052, 1.33689", \
            "0.23155, 0.38905, 0.669064, 1.3644", \
            "0.478083, 0.710714, 1.1119, 1.8584");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0548843, 0.134731, 0.353738, 0.901618", \
            "0.114504, 0.196338, 0.370616, 0.901618", \
            "0.226801, 0.349263, 0.558504, 0.982432", \
            "0.493742, 0.707866, 1.02824, 1.58429");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0338928, 0.0353301, 0.036561, 0.037218", \
            "0.038898, 0.0373062, 0.036801, 0.03708", \
            "0.059208, 0.0533286, 0.047247, 0.042501", \
            "0.131763, 0.119434, 0.102462, 0.082659");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "-0.00746685, -0.00594378, -0.00499584, -0.00455148", \
            "-0.0035775, -0.00466512, -0.00473829, -0.00451869", \
            "0.0163012, 0.0100228, 0.00432768, 0.000354717", \
            "0.0888552, 0.0756228, 0.0569196, 0.0368169");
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
      value : 0.00412251;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00954137;
      rise_capacitance : 0.00954137;
      fall_capacitance : 0.00954113;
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
            "0.0819431, 0.128626, 0.242607, 0.522279", \
            "0.136916, 0.215525, 0.348857, 0.625818", \
            "0.237755, 0.35472, 0.558097, 0.915671", \
            "0.475557, 0.662702, 0.97798, 1.52322");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0632241, 0.101971, 0.185177, 0.389293", \
            "0.0796256, 0.150847, 0.270261, 0.479612", \
            "0.0704701, 0.183068, 0.371334, 0.691172", \
            "-0.0398151, 0.140455, 0.444546, 0.957822");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0534964, 0.109442, 0.27192, 0.678595", \
            "0.102313, 0.171749, 0.299546, 0.67859", \
            "0.190541, 0.284826, 0.461809, 0.790949", \
            "0.412199, 0.562462, 0.812426, 1.27628");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0432306, 0.0777721, 0.185197, 0.463063", \
            "0.0925487, 0.143726, 0.233471, 0.470425", \
            "0.190616, 0.271099, 0.40389, 0.643343", \
            "0.429001, 0.573405, 0.794731, 1.15163");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0613815, 0.0632202, 0.065862, 0.067806", \
            "0.0735789, 0.0705456, 0.068304, 0.067938", \
            "0.116614, 0.107894, 0.096819, 0.085539", \
            "0.26458, 0.248649, 0.222903, 0.187929");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "-0.0214119, -0.0188894, -0.0163765, -0.014874", \
            "-0.0109366, -0.0136075, -0.0147811, -0.0146051", \
            "0.0317355, 0.0223853, 0.0109244, 0.000837099", \
            "0.179827, 0.163129, 0.135239, 0.0973368");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_inv_x4) {
    area : 15.6288;  /* area from build/gds/yarcs_inv_x4.gds boundary 3.84 x 4.07 */
    /* netlist: build/ext/yarcs_inv_x4.rc.spice */
    cell_leakage_power : 0.33704;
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
      value : 0.66582;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.00825957;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0189463;
      rise_capacitance : 0.0189463;
      fall_capacitance : 0.0189462;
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
            "0.0781384, 0.103113, 0.161956, 0.305994", \
            "0.129946, 0.174729, 0.259759, 0.410618", \
            "0.226876, 0.294509, 0.41955, 0.650073", \
            "0.458402, 0.566584, 0.765379, 1.11631");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0593935, 0.0825365, 0.125608, 0.229704", \
            "0.072624, 0.113779, 0.189375, 0.320227", \
            "0.0588602, 0.124049, 0.242983, 0.451672", \
            "-0.0590732, 0.0447154, 0.236067, 0.572973");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0501664, 0.0760021, 0.15609, 0.364384", \
            "0.0954824, 0.135343, 0.208538, 0.379766", \
            "0.180372, 0.234181, 0.339226, 0.543502", \
            "0.395184, 0.48251, 0.640439, 0.923286");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0407898, 0.056141, 0.105012, 0.243749", \
            "0.0871286, 0.116213, 0.171499, 0.278107", \
            "0.182041, 0.229712, 0.312322, 0.461925", \
            "0.414384, 0.499873, 0.646644, 0.884496");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.128253, 0.130142, 0.134406, 0.139371", \
            "0.15367, 0.149626, 0.144915, 0.142077", \
            "0.24037, 0.229923, 0.213474, 0.19251", \
            "0.535587, 0.517719, 0.48438, 0.431091");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "-0.0437748, -0.040749, -0.036099, -0.0320064", \
            "-0.0215124, -0.025477, -0.0289896, -0.0299537", \
            "0.0645744, 0.0533271, 0.0353943, 0.0144681", \
            "0.359973, 0.34125, 0.305514, 0.246619");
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
      capacitance : 0.00444467;
      rise_capacitance : 0.00444467;
      fall_capacitance : 0.00444457;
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
            "0.178166, 0.271919, 0.495231, 1.04939", \
            "0.232684, 0.327907, 0.55173, 1.10633", \
            "0.280632, 0.381403, 0.605247, 1.16078", \
            "0.27254, 0.394509, 0.632359, 1.19708");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.194173, 0.269759, 0.434996, 0.840428", \
            "0.282057, 0.361089, 0.527359, 0.932993", \
            "0.426995, 0.512099, 0.682562, 1.091", \
            "0.745618, 0.850325, 1.0374, 1.45355");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0769958, 0.201867, 0.523979, 1.3315", \
            "0.0854041, 0.205536, 0.524556, 1.33151", \
            "0.104466, 0.216438, 0.528581, 1.33363", \
            "0.144287, 0.261133, 0.560258, 1.35109");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0631512, 0.145814, 0.360557, 0.909512", \
            "0.0714228, 0.151428, 0.361675, 0.909535", \
            "0.088329, 0.165174, 0.3703, 0.913582", \
            "0.131948, 0.210373, 0.403533, 0.930088");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0233982, 0.0246408, 0.0253011, 0.02553", \
            "0.0271323, 0.0276864, 0.0284406, 0.028911", \
            "0.0476352, 0.0468042, 0.046794, 0.047085", \
            "0.124638, 0.120967, 0.117516, 0.115491");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0625572, 0.0636873, 0.0642711, 0.0645081", \
            "0.0669834, 0.0676263, 0.0683484, 0.0687501", \
            "0.087597, 0.0870153, 0.0871851, 0.0874803", \
            "0.163997, 0.160224, 0.157359, 0.155868");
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
            "0.19379, 0.24982, 0.366625, 0.646122", \
            "0.265932, 0.323725, 0.440653, 0.719992", \
            "0.341431, 0.406787, 0.528433, 0.807516", \
            "0.384499, 0.462973, 0.605231, 0.893798");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.223291, 0.274459, 0.369784, 0.577932", \
            "0.325148, 0.376658, 0.472252, 0.680622", \
            "0.498141, 0.556098, 0.65945, 0.872248", \
            "0.86509, 0.936783, 1.05786, 1.28387");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0616734, 0.121578, 0.277533, 0.681746", \
            "0.0697832, 0.128703, 0.279801, 0.681849", \
            "0.0893968, 0.150458, 0.292641, 0.686068", \
            "0.134204, 0.201306, 0.34221, 0.712865");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0573898, 0.101951, 0.20522, 0.473653", \
            "0.0632706, 0.106454, 0.207372, 0.474099", \
            "0.0857676, 0.12914, 0.22627, 0.483989", \
            "0.133959, 0.18158, 0.275504, 0.51438");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0476952, 0.049032, 0.050958, 0.052224", \
            "0.0522603, 0.0518124, 0.052638, 0.053955", \
            "0.0755013, 0.0724605, 0.070776, 0.070605", \
            "0.162416, 0.153734, 0.146418, 0.14067");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0886134, 0.0894051, 0.0910161, 0.092079", \
            "0.093342, 0.092598, 0.0934536, 0.0946365", \
            "0.117551, 0.113562, 0.111978, 0.111961", \
            "0.203837, 0.193748, 0.186094, 0.181258");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_buf_x4) {
    area : 19.536;  /* area from build/gds/yarcs_buf_x4.gds boundary 4.8 x 4.07 */
    /* netlist: build/ext/yarcs_buf_x4.rc.spice */
    cell_leakage_power : 0.421942;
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
      value : 0.175897;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.667986;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0046095;
      rise_capacitance : 0.0046095;
      fall_capacitance : 0.00460947;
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
            "0.258657, 0.295385, 0.367743, 0.518604", \
            "0.348002, 0.384312, 0.455889, 0.60601", \
            "0.473459, 0.513817, 0.59284, 0.748105", \
            "0.602156, 0.650242, 0.742178, 0.917435");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.312887, 0.347394, 0.413427, 0.539885", \
            "0.420021, 0.454109, 0.519594, 0.645816", \
            "0.645299, 0.683298, 0.753623, 0.886", \
            "1.09167, 1.13749, 1.22109, 1.37081");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0710714, 0.106265, 0.183868, 0.38038", \
            "0.0745996, 0.109202, 0.18603, 0.381199", \
            "0.100322, 0.135596, 0.212773, 0.397173", \
            "0.157242, 0.192393, 0.273639, 0.451974");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0757997, 0.102198, 0.159624, 0.291343", \
            "0.0762571, 0.102792, 0.160195, 0.29177", \
            "0.105412, 0.131322, 0.185918, 0.311422", \
            "0.161974, 0.191625, 0.24782, 0.367974");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.113337, 0.11164, 0.112062, 0.114384", \
            "0.119283, 0.116206, 0.114531, 0.115233", \
            "0.153716, 0.145556, 0.138552, 0.133929", \
            "0.269411, 0.251817, 0.233175, 0.216963");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.158606, 0.153137, 0.151069, 0.151941", \
            "0.161508, 0.155442, 0.152297, 0.152583", \
            "0.198544, 0.187537, 0.177412, 0.172004", \
            "0.310902, 0.293856, 0.270665, 0.25264");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_tiehi) {
    area : 5.8608;  /* area from build/gds/yarcs_tiehi.gds boundary 1.44 x 4.07 */
    /* netlist: build/ext/yarcs_tiehi.rc.spice */
    /* DC test (spec.yaml characterisation.tie_dc): sourcing 10 uA, HI = 2.9238 V, 76.2 mV from VPWR (limit 100 mV); the limit is reached at 13.0 uA */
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
    /* DC test (spec.yaml characterisation.tie_dc): sinking 10 uA, LO = 0.0428 V, 42.8 mV from VGND (limit 100 mV); the limit is reached at 22.9 uA */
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

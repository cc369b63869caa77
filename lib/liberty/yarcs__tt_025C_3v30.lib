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
    cell_leakage_power : 0.0145398;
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
      value : 0.00447173;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & !Y";
      value : 0.0219814;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A & B & Y";
      value : 0.0121808;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & !Y";
      value : 0.0242969;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & !B & Y";
      value : 0.0121689;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A & B & Y";
      value : 0.012139;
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
      capacitance : 0.0083427;
      rise_capacitance : 0.00833094;
      fall_capacitance : 0.0083427;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!B & !Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0437785, -0.0438557, -0.0438603, -0.0438616");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0442919, 0.044059, 0.043989, 0.0439415");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        when : "B & Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0405949, -0.0419862, -0.0424773, -0.0427307");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0487153, 0.0490627, 0.0486057, 0.0458825");
        }
        related_pg_pin : VPWR;
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00948879;
      rise_capacitance : 0.00948879;
      fall_capacitance : 0.00945576;
      max_transition : 3.75;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      internal_power () {
        when : "!A & !Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0441939, -0.0443074, -0.0443969, -0.0444922");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0479061, 0.0479028, 0.047916, 0.0479213");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        when : "A & Y";
        rise_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("-0.0298904, -0.0306537, -0.0309624, -0.0311107");
        }
        fall_power (yarcs_energy_4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          values ("0.0410358, 0.0404973, 0.0386809, 0.0340715");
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
            "0.27651, 0.353547, 0.528672, 0.950608", \
            "0.313037, 0.389335, 0.563987, 0.986791", \
            "0.349059, 0.42671, 0.601268, 1.02497", \
            "0.287903, 0.37477, 0.559458, 0.99622");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.339137, 0.405514, 0.541231, 0.847977", \
            "0.400314, 0.466225, 0.601917, 0.908834", \
            "0.55945, 0.628534, 0.768357, 1.07824", \
            "0.974723, 1.05321, 1.20827, 1.53336");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.11211, 0.203012, 0.440788, 1.04518", \
            "0.115574, 0.205101, 0.441178, 1.04512", \
            "0.127011, 0.214048, 0.445488, 1.04667", \
            "0.152862, 0.240226, 0.466622, 1.06329");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.102752, 0.162549, 0.31068, 0.695522", \
            "0.105338, 0.164194, 0.311372, 0.695565", \
            "0.117613, 0.176709, 0.320746, 0.699554", \
            "0.146103, 0.206637, 0.348779, 0.717317");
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
            "0.295418, 0.372548, 0.547435, 0.968444", \
            "0.357083, 0.432895, 0.607156, 1.02949", \
            "0.428795, 0.504646, 0.677874, 1.10146", \
            "0.466694, 0.54948, 0.727212, 1.15475");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.341297, 0.407697, 0.543072, 0.849246", \
            "0.43239, 0.497806, 0.632983, 0.939369", \
            "0.644428, 0.711089, 0.849102, 1.15933", \
            "1.1846, 1.25684, 1.40012, 1.71286");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.112211, 0.203095, 0.440879, 1.04529", \
            "0.115346, 0.204861, 0.441073, 1.04512", \
            "0.124668, 0.211554, 0.444343, 1.04733", \
            "0.148035, 0.233038, 0.45731, 1.05422");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.102841, 0.162616, 0.310867, 0.695666", \
            "0.104245, 0.163742, 0.311228, 0.695509", \
            "0.11721, 0.174892, 0.320255, 0.700645", \
            "0.144074, 0.198524, 0.33519, 0.707019");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0583011, 0.0614945, 0.0656535, 0.0687885", \
            "0.0604758, 0.0624951, 0.0661914, 0.0699567", \
            "0.0886575, 0.0889545, 0.0909051, 0.0944427", \
            "0.17758, 0.180074, 0.187753, 0.199561");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.166529, 0.168336, 0.170768, 0.172613", \
            "0.169441, 0.170623, 0.17286, 0.17492", \
            "0.199585, 0.199335, 0.200557, 0.202601", \
            "0.305226, 0.305554, 0.308007, 0.3126");
        }
        related_pg_pin : VPWR;
      }
      internal_power () {
        related_pin : "B";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0702837, 0.0735395, 0.0774741, 0.0798963", \
            "0.0693838, 0.0712708, 0.0747714, 0.0782364", \
            "0.0936863, 0.0936705, 0.0952248, 0.0983136", \
            "0.184842, 0.185184, 0.187971, 0.191974");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.162022, 0.163737, 0.165689, 0.166845", \
            "0.164279, 0.165259, 0.167171, 0.168775", \
            "0.192155, 0.19147, 0.192255, 0.193856", \
            "0.29257, 0.290469, 0.289443, 0.290324");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_inv_x1) {
    area : 5.8608;  /* area from build/gds/yarcs_inv_x1.gds boundary 1.44 x 4.07 */
    /* netlist: build/ext/yarcs_inv_x1.rc.spice */
    cell_leakage_power : 0.00608067;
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
      capacitance : 0.00482397;
      rise_capacitance : 0.00482397;
      fall_capacitance : 0.00482348;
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
            "0.0834848, 0.151506, 0.320092, 0.737779", \
            "0.14852, 0.249496, 0.424416, 0.83885", \
            "0.273769, 0.421854, 0.676679, 1.12772", \
            "0.58111, 0.819624, 1.20647, 1.87975");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0612289, 0.114503, 0.23527, 0.534916", \
            "0.073226, 0.165981, 0.318037, 0.616327", \
            "0.0484559, 0.193546, 0.430782, 0.83413", \
            "-0.11759, 0.113425, 0.492626, 1.13054");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0603169, 0.148246, 0.390597, 0.996444", \
            "0.108814, 0.200517, 0.403661, 0.996444", \
            "0.201043, 0.322541, 0.555386, 1.05705", \
            "0.429477, 0.620287, 0.93156, 1.53912");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0476686, 0.0988447, 0.254278, 0.648735", \
            "0.100585, 0.166751, 0.289516, 0.649354", \
            "0.204967, 0.307692, 0.475517, 0.786136", \
            "0.457042, 0.641085, 0.911345, 1.35519");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0414886, 0.0425113, 0.0440088, 0.0450252", \
            "0.053891, 0.0500848, 0.047256, 0.0461175", \
            "0.0956746, 0.085772, 0.0740256, 0.0625152", \
            "0.23813, 0.220197, 0.192769, 0.157261");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "-0.00942431, -0.00806144, -0.00691267, -0.00632158", \
            "0.00129741, -0.0022642, -0.00422304, -0.00511566", \
            "0.0424403, 0.0311589, 0.018878, 0.00877493", \
            "0.184576, 0.164417, 0.132744, 0.0935461");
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
      value : 0.0242975;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 5.38339e-05;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00972682;
      rise_capacitance : 0.00972682;
      fall_capacitance : 0.00971627;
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
            "0.0670244, 0.10452, 0.189372, 0.399413", \
            "0.122105, 0.183438, 0.293841, 0.502474", \
            "0.232116, 0.325968, 0.485409, 0.775344", \
            "0.51386, 0.664834, 0.918573, 1.34935");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0464029, 0.0803033, 0.141988, 0.292984", \
            "0.0474409, 0.106331, 0.206287, 0.375524", \
            "0.00819079, 0.100278, 0.255704, 0.520982", \
            "-0.180817, -0.0351096, 0.212721, 0.635284");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0470932, 0.0851358, 0.202701, 0.506258", \
            "0.0863024, 0.141462, 0.24303, 0.511156", \
            "0.16934, 0.244278, 0.382031, 0.64822", \
            "0.379186, 0.50205, 0.704493, 1.06213");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0378989, 0.062305, 0.13404, 0.334445", \
            "0.0829007, 0.124185, 0.198475, 0.357111", \
            "0.174949, 0.243682, 0.351737, 0.546144", \
            "0.404423, 0.527174, 0.716711, 1.01234");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0767686, 0.0773045, 0.0797181, 0.0822558", \
            "0.104249, 0.0980384, 0.0915123, 0.0870837", \
            "0.190761, 0.17696, 0.157417, 0.134181", \
            "0.478685, 0.456525, 0.417605, 0.359139");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "-0.0254536, -0.0237682, -0.0211377, -0.0192503", \
            "-8.68586e-05, -0.00661452, -0.012003, -0.0149962", \
            "0.0857422, 0.0703494, 0.0484196, 0.0256311", \
            "0.373402, 0.348935, 0.305284, 0.238403");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_inv_x4) {
    area : 15.6288;  /* area from build/gds/yarcs_inv_x4.gds boundary 3.84 x 4.07 */
    /* netlist: build/ext/yarcs_inv_x4.rc.spice */
    cell_leakage_power : 0.0243454;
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
      value : 0.0485892;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.000101697;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0193059;
      rise_capacitance : 0.0193059;
      fall_capacitance : 0.0192957;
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
            "0.0640598, 0.0860426, 0.129582, 0.237911", \
            "0.116949, 0.152082, 0.219725, 0.34376", \
            "0.224125, 0.278723, 0.378482, 0.559452", \
            "0.501631, 0.589042, 0.749987, 1.03216");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.043469, 0.0632483, 0.0982503, 0.175312", \
            "0.0418953, 0.0759095, 0.138461, 0.249871", \
            "-0.00116772, 0.0520518, 0.149878, 0.322665", \
            "-0.196389, -0.112781, 0.0426051, 0.318408");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0447648, 0.0624054, 0.117525, 0.273659", \
            "0.0809637, 0.111642, 0.174899, 0.301565", \
            "0.161219, 0.204682, 0.285724, 0.450138", \
            "0.365487, 0.436089, 0.566015, 0.790813");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0350343, 0.048731, 0.0799755, 0.176255", \
            "0.0789206, 0.102592, 0.146792, 0.230258", \
            "0.167992, 0.208937, 0.278777, 0.39826", \
            "0.393699, 0.466005, 0.591799, 0.794768");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.160611, 0.160473, 0.16338, 0.168788", \
            "0.216566, 0.208785, 0.198063, 0.187156", \
            "0.389383, 0.373517, 0.346292, 0.308009", \
            "0.961108, 0.936834, 0.889165, 0.806197");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "-0.0517384, -0.0500221, -0.0459211, -0.0412982", \
            "0.000667121, -0.00796653, -0.0185958, -0.0267769", \
            "0.172232, 0.15435, 0.123166, 0.080682", \
            "0.7435, 0.716483, 0.662861, 0.567689");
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
      value : 0.0121614;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00453224;
      rise_capacitance : 0.00453224;
      fall_capacitance : 0.00453218;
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
            "0.13471, 0.204367, 0.371862, 0.787607", \
            "0.16797, 0.238505, 0.406368, 0.822155", \
            "0.177906, 0.25432, 0.422342, 0.837936", \
            "0.0782122, 0.170005, 0.350266, 0.780855");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.149942, 0.205756, 0.327974, 0.627917", \
            "0.229709, 0.288664, 0.412704, 0.712558", \
            "0.375294, 0.439887, 0.566124, 0.867223", \
            "0.717097, 0.798856, 0.942367, 1.25684");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0562884, 0.149288, 0.389204, 0.990487", \
            "0.0644224, 0.152704, 0.390357, 0.990501", \
            "0.0812012, 0.164882, 0.394825, 0.992709", \
            "0.11382, 0.203338, 0.428393, 1.02141");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0457346, 0.104921, 0.259323, 0.655025", \
            "0.053782, 0.111253, 0.261816, 0.655078", \
            "0.0702388, 0.124254, 0.268267, 0.658932", \
            "0.110944, 0.168708, 0.306178, 0.683517");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0276114, 0.0288338, 0.0296505, 0.0299607", \
            "0.0384991, 0.0384882, 0.0390258, 0.0394746", \
            "0.0814747, 0.0787347, 0.0772926, 0.0768867", \
            "0.232849, 0.22602, 0.218196, 0.210784");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0760944, 0.0772424, 0.0778991, 0.0781846", \
            "0.0882631, 0.0883733, 0.088904, 0.0892647", \
            "0.131181, 0.128877, 0.128016, 0.127753", \
            "0.282717, 0.274966, 0.267709, 0.261578");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_buf_x2) {
    area : 13.6752;  /* area from build/gds/yarcs_buf_x2.gds boundary 3.36 x 4.07 */
    /* netlist: build/ext/yarcs_buf_x2.rc.spice */
    cell_leakage_power : 0.01824;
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
      value : 0.024298;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0045327;
      rise_capacitance : 0.00453212;
      fall_capacitance : 0.0045327;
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
            "0.14781, 0.188607, 0.275569, 0.485263", \
            "0.198682, 0.241652, 0.328876, 0.538042", \
            "0.233317, 0.281623, 0.372749, 0.580589", \
            "0.177828, 0.235378, 0.342312, 0.560496");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.171773, 0.209275, 0.2796, 0.433509", \
            "0.266254, 0.305069, 0.376975, 0.531039", \
            "0.432844, 0.476703, 0.553922, 0.711012", \
            "0.8163, 0.871683, 0.965443, 1.13767");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0452278, 0.0894739, 0.206261, 0.508158", \
            "0.0538882, 0.0976022, 0.209571, 0.50868", \
            "0.070455, 0.116729, 0.221632, 0.512381", \
            "0.111441, 0.15864, 0.266467, 0.544502");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0423128, 0.0742419, 0.14843, 0.342062", \
            "0.0508525, 0.0816412, 0.153056, 0.3431", \
            "0.070008, 0.101035, 0.168836, 0.351622", \
            "0.114774, 0.151333, 0.219298, 0.387912");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0579011, 0.0588538, 0.060852, 0.0623964", \
            "0.0710569, 0.0690997, 0.0687357, 0.0696267", \
            "0.119794, 0.11354, 0.108775, 0.106303", \
            "0.290803, 0.275345, 0.261627, 0.247979");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.109235, 0.109374, 0.110698, 0.111794", \
            "0.123374, 0.120491, 0.120037, 0.120689", \
            "0.173037, 0.164981, 0.160433, 0.158454", \
            "0.343507, 0.326573, 0.310694, 0.298187");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_buf_x4) {
    area : 19.536;  /* area from build/gds/yarcs_buf_x4.gds boundary 4.8 x 4.07 */
    /* netlist: build/ext/yarcs_buf_x4.rc.spice */
    cell_leakage_power : 0.0304578;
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
      value : 0.0122749;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.0486407;
      related_pg_pin : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0046973;
      rise_capacitance : 0.004697;
      fall_capacitance : 0.0046973;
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
            "0.19752, 0.223742, 0.27659, 0.388961", \
            "0.270841, 0.297296, 0.350522, 0.462144", \
            "0.346504, 0.375743, 0.433785, 0.549403", \
            "0.363691, 0.39937, 0.466676, 0.598578");
        }
        cell_fall (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.238136, 0.263345, 0.311812, 0.405291", \
            "0.344961, 0.36995, 0.417731, 0.51081", \
            "0.548279, 0.577159, 0.630323, 0.729781", \
            "0.999816, 1.03466, 1.09904, 1.21399");
        }
        rise_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0515706, 0.0775443, 0.135827, 0.284106", \
            "0.0582515, 0.0838503, 0.141092, 0.286025", \
            "0.0808492, 0.105183, 0.163098, 0.300533", \
            "0.132785, 0.157213, 0.215336, 0.35177");
        }
        fall_transition (yarcs_delay_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.0568807, 0.075519, 0.11669, 0.212229", \
            "0.0604933, 0.0789083, 0.119162, 0.213513", \
            "0.08649, 0.105892, 0.144757, 0.234122", \
            "0.138767, 0.161434, 0.203731, 0.289351");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.14072, 0.137557, 0.136759, 0.138669", \
            "0.159366, 0.153045, 0.148002, 0.145959", \
            "0.228361, 0.213644, 0.200419, 0.189608", \
            "0.451539, 0.42433, 0.390786, 0.360664");
        }
        fall_power (yarcs_energy_4x4) {
          index_1 ("0.1, 0.4, 1.2, 3.75");
          index_2 ("0.002, 0.01, 0.03, 0.08");
          values ( \
            "0.20162, 0.192572, 0.187306, 0.18672", \
            "0.215238, 0.204552, 0.196519, 0.193606", \
            "0.287277, 0.269933, 0.250293, 0.237879", \
            "0.503554, 0.479101, 0.440131, 0.404032");
        }
        related_pg_pin : VPWR;
      }
    }
  }

  cell (yarcs_tiehi) {
    area : 5.8608;  /* area from build/gds/yarcs_tiehi.gds boundary 1.44 x 4.07 */
    /* netlist: build/ext/yarcs_tiehi.rc.spice */
    /* DC test (spec.yaml characterisation.tie_dc): sourcing 10 uA, HI = 3.2440 V, 56.0 mV from VPWR (limit 100 mV); the limit is reached at 17.7 uA */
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
    /* DC test (spec.yaml characterisation.tie_dc): sinking 10 uA, LO = 0.0295 V, 29.5 mV from VGND (limit 100 mV); the limit is reached at 33.1 uA */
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

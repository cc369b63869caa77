/* Planted broken Liberty file for tests/test_liberty_sta.py: OpenSTA must warn.
 * Faults: a cell_rise row with 3 values on a 2-value axis, an unknown timing_sense,
 * and a leakage `when` naming the internal node IQ (not a port). */
library (yarcs_broken) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.002, 0.01");
  }
  cell (yarcs_c2sym_f0) {
    area : 1;
    leakage_power () {
      when : "!A & !B & !IQ";
      value : 0.04;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, L H : - : N, H L : - : N, H H : - : H";
    }
    pin (A) { direction : input; capacitance : 0.009; }
    pin (B) { direction : input; capacitance : 0.009; }
    pin (Y) {
      direction : output;
      internal_node : "IQ";
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unat;
        cell_rise (t2x2) {
          values ("0.3, 0.4, 0.5", "0.35, 0.45");
        }
      }
    }
  }
}

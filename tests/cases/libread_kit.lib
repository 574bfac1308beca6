/* Hand-written stand-in for the kit's Liberty in tests/datasheet.test. As in
   the kit, each table gives its own indices; the template's index_2 differs
   from them, so that reading the template instead would show. */

library (kitcase_typ) {
  comment : "stand-in for the kit's Liberty, written by hand for the tests";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (TIMING_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.25");
    index_2 ("0.001, 0.02, 0.05");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        cell_rise (TIMING_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.020, 0.030, 0.060", \
            "0.028, 0.040, 0.075", \
            "0.050, 0.065, 0.110" \
          );
        }
        cell_fall (TIMING_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.018, 0.026, 0.050", \
            "0.024, 0.034, 0.062", \
            "0.045, 0.058, 0.095" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}

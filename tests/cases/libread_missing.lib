/* The cell_rise table has no values, and pin F has no capacitance. */
library (swcase_missing) {
  lu_table_template (TIMING_3x3) {
    index_1 ("0.01, 0.05, 0.25");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell (sw_norl) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "F";
        cell_rise (TIMING_3x3) {
          index_1 ("0.01, 0.05, 0.25");
        }
      }
    }
    pin (F) {
      direction : input;
      rise_capacitance : 0.0041;
    }
  }
}

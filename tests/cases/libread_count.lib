/* cell_rise has a row of two values for three loads, and cell_fall two rows
   for three slews. */
library (swcase_count) {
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
          values ( \
            "0.075, 0.085, 0.125", \
            "0.083, 0.095", \
            "0.120, 0.145, 0.215" \
          );
        }
        cell_fall (TIMING_3x3) {
          values ( \
            "0.070, 0.080, 0.120", \
            "0.078, 0.090, 0.140" \
          );
        }
      }
    }
  }
}

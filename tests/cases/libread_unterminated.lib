/* The group of cell sw_norl is never closed. */
library (swcase_unterminated) {
  time_unit : "1ns";
  cell (sw_norl) {
    area : 50.8032;
    pin (Y) {
      direction : output;
    }
}

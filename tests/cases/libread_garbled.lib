/* The name list of pin Y is never closed. */
library (swcase_garbled) {
  time_unit : "1ns";
  cell (sw_norl) {
    area : 50.8032;
    pin (Y {
      direction : output;
    }
  }
}

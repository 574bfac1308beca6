/* Hand-written library for tests/liberty_views.test, the good case
   with sw_tapcap on the footprint of the kit's decap cells. */

library (swcase_tt) {
  comment : "swcase at tt, written by hand for the tests";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (sw_cstage) {
    area : 50.8032;
    cell_footprint : "cstage";
    dont_use : true;
    cell_leakage_power : 81.6;
    statetable ("F R", "IQ") {
      table : "H L : - : L, \
               L H : - : H, \
               H H : - : N, \
               L L : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (Y) {
      direction : output;
      state_function : "IQ";
    }
    pin (F) {
      direction : input;
      capacitance : 0.004;
    }
    pin (R) {
      direction : input;
      capacitance : 0.004;
    }
  }
  cell (sw_norl) {
    area : 50.8032;
    cell_footprint : "norl";
    dont_use : true;
    cell_leakage_power : 243;
    statetable ("F R", "IQ") {
      table : "H L : - : L, \
               L H : - : H, \
               H H : - : N, \
               L L : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (Y) {
      direction : output;
      state_function : "IQ";
    }
    pin (F) {
      direction : input;
      capacitance : 0.004;
    }
    pin (R) {
      direction : input;
      capacitance : 0.004;
    }
    pin (KS) {
      direction : inout;
    }
    pin (KZ) {
      direction : inout;
    }
  }
  cell (sw_norr) {
    area : 50.8032;
    cell_footprint : "norr";
    dont_use : true;
    cell_leakage_power : 243;
    statetable ("F R", "IQ") {
      table : "H L : - : L, \
               L H : - : H, \
               H H : - : N, \
               L L : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (Y) {
      direction : output;
      state_function : "IQ";
    }
    pin (F) {
      direction : input;
      capacitance : 0.004;
    }
    pin (R) {
      direction : input;
      capacitance : 0.004;
    }
    pin (KS) {
      direction : inout;
    }
    pin (KZ) {
      direction : inout;
    }
  }
  cell (sw_tapcap) {
    area : 3.6288;
    cell_footprint : "decap";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
}

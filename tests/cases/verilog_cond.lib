/* Hand-written library for the specify paths in tests/verilog_gen.test: the
   tables of libread_good.lib, with each arc's sdf_cond, and the footprint,
   dont_use and internal pin that char/liberty.tcl writes. */

library (swcond_tt) {
  comment : "swcond at tt, tables written by hand for the tests";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (TIMING_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.25");
    index_2 ("0.001, 0.01, 0.05");
  }
  power_lut_template (POWER_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.25");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell (sw_norl) {
    area : 50.8032;
    cell_footprint : "norl";
    dont_use : true;
    cell_leakage_power : 88.5;
    leakage_power () {
      value : 80;
      when : "F&R&Y";
    }
    leakage_power () {
      value : 97;
      when : "!F&!R&!Y";
    }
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
      timing () {
        related_pin : "F";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!R";
        sdf_cond : "R == 1'b0";
        cell_fall (TIMING_3x3) {
          values ( \
            "0.070, 0.080, 0.120", \
            "0.078, 0.090, 0.140", \
            "0.110, 0.130, 0.200" \
          );
        }
        /* 0.03 + 0.5 slew + load */
        fall_transition (TIMING_3x3) {
          values ( \
            "0.036, 0.045, 0.085", \
            "0.056, 0.065, 0.105", \
            "0.156, 0.165, 0.205" \
          );
        }
      }
      timing () {
        related_pin : "F";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "R";
        sdf_cond : "R == 1'b1";
        cell_rise (TIMING_3x3) {
          values ( \
            "0.075, 0.085, 0.125", \
            "0.083, 0.095, 0.150", \
            "0.120, 0.145, 0.215" \
          );
        }
        /* 0.01 + 0.5 slew + load */
        rise_transition (TIMING_3x3) {
          values ( \
            "0.016, 0.025, 0.065", \
            "0.036, 0.045, 0.085", \
            "0.136, 0.145, 0.185" \
          );
        }
      }
      timing () {
        related_pin : "R";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "F";
        sdf_cond : "F == 1'b1";
        cell_fall (TIMING_3x3) {
          values ( \
            "0.055, 0.060, 0.090", \
            "0.062, 0.070, 0.105", \
            "0.085, 0.100, 0.150" \
          );
        }
        fall_transition (TIMING_3x3) {
          values ("0.3, 0.3, 0.3", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3");
        }
      }
      timing () {
        related_pin : "R";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!F";
        sdf_cond : "F == 1'b0";
        cell_rise (TIMING_3x3) {
          values ( \
            "0.058, 0.065, 0.095", \
            "0.064, 0.072, 0.110", \
            "0.090, 0.112, 0.160" \
          );
        }
        rise_transition (TIMING_3x3) {
          values ("0.3, 0.3, 0.3", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3");
        }
      }
      internal_power () {
        related_pin : "F";
        rise_power (POWER_3x3) {
          values ( \
            "0.010, 0.012, 0.020", \
            "0.011, 0.013, 0.021", \
            "0.015, 0.017, 0.025" \
          );
        }
        fall_power (POWER_3x3) {
          values ( \
            "0.0040, 0.0050, 0.0090", \
            "0.0045, 0.0055, 0.0095", \
            "0.0060, 0.0070, 0.0110" \
          );
        }
      }
      internal_power () {
        related_pin : "R";
        rise_power (POWER_3x3) {
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
        fall_power (POWER_3x3) {
          values ("0.05, 0.05, 0.05", "0.05, 0.05, 0.05", "0.05, 0.05, 0.05");
        }
      }
    }
    pin (F) {
      direction : input;
      capacitance : 0.004;
      rise_capacitance : 0.0041;
      fall_capacitance : 0.0039;
    }
    pin (R) {
      direction : input;
      capacitance : 0.008;
      rise_capacitance : 0.0082;
      fall_capacitance : 0.0078;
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
    cell_footprint : "tapcap";
    cell_leakage_power : 0;
  }
}

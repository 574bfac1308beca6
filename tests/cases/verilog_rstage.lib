/* Hand-written library of a reset-loadable stage for tests/verilog_gen.test,
   tests/datasheet.test and tests/gatesim.test: the F and R tables of
   verilog_cond.lib under RST low, and RST and LD arcs whose tables hold one
   value each, so that their delays can be read off by hand. */

library (swreset_tt) {
  comment : "swreset at tt, tables written by hand for the tests";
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
  cell (sw_rstage) {
    area : 50.8032;
    cell_footprint : "rstage";
    dont_use : true;
    cell_leakage_power : 89.3;
    leakage_power () {
      value : 80;
      when : "F&R&!RST&Y";
    }
    leakage_power () {
      value : 97;
      when : "!F&!R&!RST&!Y";
    }
    leakage_power () {
      value : 91;
      when : "F&!R&RST&LD";
    }
    statetable ("F R RST LD", "IQ") {
      table : "H L L - : - : L, \
               L H L - : - : H, \
               H H L - : - : N, \
               L L L - : - : N, \
               - - H L : - : L, \
               - - H H : - : H";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (Y) {
      direction : output;
      state_function : "IQ";
      max_capacitance : 0.05;
      timing () {
        related_pin : "F";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!R&!RST";
        sdf_cond : "R == 1'b0 && RST == 1'b0";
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
        when : "R&!RST";
        sdf_cond : "R == 1'b1 && RST == 1'b0";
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
        when : "F&!RST";
        sdf_cond : "F == 1'b1 && RST == 1'b0";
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
        when : "!F&!RST";
        sdf_cond : "F == 1'b0 && RST == 1'b0";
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
      timing () {
        related_pin : "RST";
        timing_sense : negative_unate;
        timing_type : clear;
        when : "!LD";
        sdf_cond : "LD == 1'b0";
        cell_fall (TIMING_3x3) {
          values ("0.350, 0.350, 0.350", "0.350, 0.350, 0.350", "0.350, 0.350, 0.350");
        }
        fall_transition (TIMING_3x3) {
          values ("0.200, 0.200, 0.200", "0.200, 0.200, 0.200", "0.200, 0.200, 0.200");
        }
      }
      timing () {
        related_pin : "RST";
        timing_sense : positive_unate;
        timing_type : preset;
        when : "LD";
        sdf_cond : "LD == 1'b1";
        cell_rise (TIMING_3x3) {
          values ("0.400, 0.400, 0.400", "0.400, 0.400, 0.400", "0.400, 0.400, 0.400");
        }
        rise_transition (TIMING_3x3) {
          values ("0.150, 0.150, 0.150", "0.150, 0.150, 0.150", "0.150, 0.150, 0.150");
        }
      }
      timing () {
        related_pin : "RST";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!F&R";
        sdf_cond : "F == 1'b0 && R == 1'b1";
        cell_rise (TIMING_3x3) {
          values ("0.250, 0.250, 0.250", "0.250, 0.250, 0.250", "0.250, 0.250, 0.250");
        }
        rise_transition (TIMING_3x3) {
          values ("0.100, 0.100, 0.100", "0.100, 0.100, 0.100", "0.100, 0.100, 0.100");
        }
      }
      timing () {
        related_pin : "RST";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "F&!R";
        sdf_cond : "F == 1'b1 && R == 1'b0";
        cell_fall (TIMING_3x3) {
          values ("0.220, 0.220, 0.220", "0.220, 0.220, 0.220", "0.220, 0.220, 0.220");
        }
        fall_transition (TIMING_3x3) {
          values ("0.090, 0.090, 0.090", "0.090, 0.090, 0.090", "0.090, 0.090, 0.090");
        }
      }
      timing () {
        related_pin : "LD";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "RST";
        sdf_cond : "RST == 1'b1";
        cell_rise (TIMING_3x3) {
          values ("0.450, 0.450, 0.450", "0.450, 0.450, 0.450", "0.450, 0.450, 0.450");
        }
        rise_transition (TIMING_3x3) {
          values ("0.150, 0.150, 0.150", "0.150, 0.150, 0.150", "0.150, 0.150, 0.150");
        }
        cell_fall (TIMING_3x3) {
          values ("0.380, 0.380, 0.380", "0.380, 0.380, 0.380", "0.380, 0.380, 0.380");
        }
        fall_transition (TIMING_3x3) {
          values ("0.200, 0.200, 0.200", "0.200, 0.200, 0.200", "0.200, 0.200, 0.200");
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
      internal_power () {
        related_pin : "RST";
        when : "!LD";
        fall_power (POWER_3x3) {
          values ("0.04, 0.04, 0.04", "0.04, 0.04, 0.04", "0.04, 0.04, 0.04");
        }
      }
      internal_power () {
        related_pin : "RST";
        when : "LD";
        rise_power (POWER_3x3) {
          values ("0.06, 0.06, 0.06", "0.06, 0.06, 0.06", "0.06, 0.06, 0.06");
        }
      }
      internal_power () {
        related_pin : "RST";
        when : "!F&R";
        rise_power (POWER_3x3) {
          values ("0.03, 0.03, 0.03", "0.03, 0.03, 0.03", "0.03, 0.03, 0.03");
        }
      }
      internal_power () {
        related_pin : "RST";
        when : "F&!R";
        fall_power (POWER_3x3) {
          values ("0.02, 0.02, 0.02", "0.02, 0.02, 0.02", "0.02, 0.02, 0.02");
        }
      }
      internal_power () {
        related_pin : "LD";
        rise_power (POWER_3x3) {
          values ("0.07, 0.07, 0.07", "0.07, 0.07, 0.07", "0.07, 0.07, 0.07");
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
    pin (RST) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0029;
    }
    pin (LD) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
    }
    pin (KS) {
      direction : inout;
    }
    pin (KZ) {
      direction : inout;
    }
  }
}

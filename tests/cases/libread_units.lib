/* Times in ps, where the tables are read in ns. */
library (swcase_units) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ps";
  voltage_unit : "1V";
}

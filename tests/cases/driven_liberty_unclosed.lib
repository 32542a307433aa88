/* A cell group that is never closed */
library (driven_case) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (case_inv) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }

/* A library that states no capacitive_load_unit */
library (driven_case) {
  time_unit : "1ns";
  cell (case_inv) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}

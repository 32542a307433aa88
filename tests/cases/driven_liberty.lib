/* Two-cell library of round figures for the driven-path unit tests */
library (driven_case) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (case_inv) {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.10, 0.20", "0.14, 0.24");
        }
        rise_transition (t2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.05, 0.15", "0.07, 0.17");
        }
        cell_fall (t2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.08, 0.16", "0.12, 0.20");
        }
        fall_transition (t2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.04, 0.12", "0.06, 0.14");
        }
      }
    }
  }
  cell (case_pass) {
    pin (A) {
      direction : "input";
      capacitance : 0.01;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "A^S";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (t2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.01, 0.1");
          values ("0.20, 0.40", "0.30, 0.50");
        }
        cell_fall (t2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.01, 0.1");
          values ("0.10, 0.30", "0.20, 0.40");
        }
      }
    }
  }
}

/* three made-up cells for the cut tests, written by hand */
library (cut_test) {
  time_unit : "1ns";
  comment : "braces { inside a string } stay";
  lu_table_template (delay_cell_a_0) {
    variable_1 : input_net_transition;
  }
  lu_table_template (delay_cell_ab_0) {
    variable_1 : input_net_transition;
  }
  lu_table_template (shared) {
    variable_1 : input_net_transition;
  }
  cell (cell_a) {
    /* a comment with a } brace */
    area : 1;
  }
  cell (cell_ab) {
    area : 2;
    pin (Y) {
      direction : output;
    }
  }
  cell (cell_b) {
    area : 3;
  }
}

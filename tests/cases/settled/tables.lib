/* A made-up cell for the tests of the timing-table reader */
library (tables) {
  time_unit : "1ps";
  voltage_unit : "1V";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (by_slew) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20");
    index_2 ("1, 2, 4");
  }
  lu_table_template (by_load) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 4");
    index_2 ("10, 20");
  }
  cell (made_up_nand2) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (by_slew) {
          index_1 ("15, 30");
          values ( \
            "100, 110, 130", \
            "150, 160, 180" \
          );
        }
        rise_transition (by_slew) {
          values ("50, 60, 80", "70, 80, 100");
        }
        cell_fall (by_load) {
          values ("90, 95", "100, 105", "120, 125");
        }
        fall_transition (by_slew) {
          index_1 ("10, 20");
          index_2 ("1, 2, 4");
          values ("40, 45, 55", "60, 65, 75");
        }
      }
    }
  }
}

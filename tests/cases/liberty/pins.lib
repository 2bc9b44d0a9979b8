/* two small cells, written by hand for the Liberty pin tests */
library (pins) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  cell (two_in) {
    area : 5.4;
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        cell_rise (scalar) { values ("10"); }
      }
    }
    pin (A, B) { direction : input; capacitance : 2.5; }
    pin(C){direction:input;capacitance:1.25e0;}
    /* a comment between pins */ pin (D) {
      direction : input ;
      capacitance : 3 /* fF */ ;
    }
    pin (int_node) {
      direction : "internal";
    }
  }
  cell ("quoted") {
    bus (Q) {
      bus_type : word2;
      pin (Q[0]) { direction : output; }
      pin (Q[1]) { direction : output; }
    }
    pin (E) {
      direction : inout;
      capacitance : 0.5;
      table : "L H : - : L ,\
               H L : - : H";
    }
  }
}

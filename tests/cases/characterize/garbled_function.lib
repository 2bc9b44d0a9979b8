/* one xnor2 whose output function has a doubled operator, written by hand for the side-state tests */
library (garbled_function) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  cell (sg13g2_xnor2_1) {
    area : 12.7;
    pin (A) {
      direction : input;
      capacitance : 5.6;
    }
    pin (B) {
      direction : input;
      capacitance : 5.1;
    }
    pin (Y) {
      direction : output;
      function : "!(A^^B)";
    }
  }
}

/* our tt file in fF, to check that the unit is read */
library (avtrunc_sg13g2_tt_1p20V_25C) {
  time_unit : "1ns";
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
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 4.0;
    }
    pin (Y) {
      direction : output;
    }
  }
  cell (sg13g2_nand3_1) {
    pin (A) {
      direction : input;
      capacitance : 4.0;
    }
    pin (B) {
      direction : input;
      capacitance : 3.0;
    }
    pin (C) {
      direction : input;
      capacitance : 3.0;
    }
    pin (Y) {
      direction : output;
    }
  }
}

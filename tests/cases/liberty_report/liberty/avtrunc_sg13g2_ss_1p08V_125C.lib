/* nand3_1 left out */
library (avtrunc_sg13g2_ss_1p08V_125C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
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
      capacitance : 0.0036;
    }
    pin (Y) {
      direction : output;
    }
  }
}

/* nand3_1 A has the rise and fall of inv_1 A swapped */
library (sg13g2_stdcell_typ_1p20V_25C) {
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
      direction : "input";
      capacitance : 0.0041;
      rise_capacitance : 0.005;
      fall_capacitance : 0.0032;
    }
    pin (Y) {
      direction : "output";
    }
  }
  cell (sg13g2_nand3_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.0041;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.005;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
    }
  }
}

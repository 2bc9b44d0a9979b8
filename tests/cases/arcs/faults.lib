/* small cells with faulty or unusual timing groups, for the driver arc tests */
library (arcs) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  cell (xnor_plain) {
    pin (Y) {
      direction : "output";
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (scalar) { values ("0.05"); }
      }
    }
    pin (A) { direction : "input"; capacitance : 0.003; }
    pin (B) { direction : "input"; capacitance : 0.003; }
  }
  cell (inv_unsensed) {
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (scalar) { values ("0.02"); }
      }
    }
    pin (A) { direction : "input"; capacitance : 0.003; }
  }
  cell (inv_untimed) {
    leakage_power () {
      value : 1.5;
      when : "A&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      internal_power () {
        related_pin : "A";
        rise_power (scalar) { values ("0.001"); }
      }
    }
    pin (A) { direction : "input"; capacitance : 0.003; }
  }
  cell (and_shared) {
    pin (Y) {
      direction : "output";
      function : "(A*B)";
      timing () {
        related_pin : "A B";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
      }
    }
    pin (A) { direction : "input"; capacitance : 0.003; }
    pin (B) { direction : "input"; capacitance : 0.003; }
  }
}

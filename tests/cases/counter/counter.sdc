# Counter timing for the OpenSTA tests: one ideal clock, the enable launched at its edge
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 0 -clock clk [get_ports en]

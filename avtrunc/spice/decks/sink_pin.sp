* avtrunc sink pin capacitance: {cell} input {pin}, {state}, charge over swing
.include {header}
.include {netlist}
.param slew={slew} wnd={window} start={start}
.param ramp='slew/{slew_span}'

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PWL({pulses})
{sources}
{cell_line}
.end

* avtrunc receiver pin capacitance: {cell} input {pin}, charge over swing
.include {header}
.include {netlist}
.param slew={slew} wnd={window}
.param ramp='slew/{slew_span}'

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PWL(0 0 'ramp' 0 '2*ramp' {vdd} 'ramp+wnd' {vdd} '2*ramp+wnd' 0)
{cell_line}
.end

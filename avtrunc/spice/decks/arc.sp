* avtrunc characterize: {cell} pin {pin} to {output}, {state}
.include {header}
.include {netlist}
.param slew={slew} cload={cload} wnd={window}
.param ramp='slew/{slew_span}'

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PWL(0 0 'ramp' 0 '2*ramp' {vdd} 'ramp+wnd' {vdd} '2*ramp+wnd' 0)
Cload out 0 'cload'
{cell_line}
.end

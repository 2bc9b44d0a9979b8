* avtrunc characterize: {cell} pin {pin} to {output}, {state}
.include {header}
.include {netlist}
.param slew={slew} cload={cload} wnd={window} vstart=0 vend={vdd}
.param ramp='slew/{slew_span}'

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PWL(0 'vstart' 'ramp' 'vstart' '2*ramp' 'vend' 'ramp+wnd' 'vend' '2*ramp+wnd' 'vstart')
Cload out 0 'cload'
{cell_line}
.end

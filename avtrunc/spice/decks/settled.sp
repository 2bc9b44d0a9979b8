* avtrunc settled-start probe: {cell} pin {pin} to {output}, {state}
.include {header}
.include {netlist}
.param slew=1e-10 cload=1e-15 vstart=0 vend={vdd}
.param ramp='slew/{slew_span}'

Vdd vdd 0 {vdd}
Vss vss 0 0
* the input holds its first level for one ramp, then ramps once and stays
Vin in 0 PWL(0 'vstart' 'ramp' 'vstart' '2*ramp' 'vend')
Cload out 0 'cload'
{cell_line}
.end

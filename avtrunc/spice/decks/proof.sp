* avtrunc proof: {driver} driving {net} through the {model} model
.include {header}
.include {netlist}
{net_text}
.param slew={slew} cload={cload} wnd={window}
.param ramp='slew/{slew_span}'
.param lead='ramp'

Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 PWL(0 {v0} 'lead' {v0} 'lead+ramp' {v1} 'lead+wnd' {v1} 'lead+wnd+ramp' {v0})

{driver_line}
Xnet {net_nodes} {subckt}
{sink_lines}
.end

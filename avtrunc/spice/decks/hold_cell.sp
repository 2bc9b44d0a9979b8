* avtrunc holding resistance: {cell} pin {pin} {state}, {inputs}
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Vss vss 0 0
Itest 0 out 0
{cell_line}
.end

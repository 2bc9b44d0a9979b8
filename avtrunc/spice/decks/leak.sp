* avtrunc characterize: {cell} leakage, one input state a run
.include {header}
.include {netlist}
.param {levels}

Vdd vdd 0 {vdd}
Vss vss 0 0
{sources}
{cell_line}
.end

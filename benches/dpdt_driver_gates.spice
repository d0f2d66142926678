* DPDT decoder alone, drawn: its arm gates over the twelve moves, the schematic core as the load
.include circuits/dpdt_core.spice
.include circuits/tx_stack.spice
.include circuits/rx_series.spice
.include circuits/tx_shunt.spice
.include circuits/rx_shunt.spice
.include benches/dpdt_gates.spice

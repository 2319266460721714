* the cells by include, as a netlist of several files is given
.include gate_core.spice

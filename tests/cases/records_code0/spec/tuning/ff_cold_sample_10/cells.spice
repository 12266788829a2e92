* netlist of the case
* dccii_core: extracted by Magic, capacitance only
.subckt dccii_core
.ends

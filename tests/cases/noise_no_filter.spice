* a netlist without a filter
.subckt pump up dn out vdd vss
.ends pump

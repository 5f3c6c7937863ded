* hand netlist cut short before its .ends
.subckt pair vdd vss iovdd iovss bias
cvdd vdd 0 10f

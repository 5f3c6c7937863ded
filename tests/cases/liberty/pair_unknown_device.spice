* hand netlist with a subcircuit that no model library holds
.subckt pair vdd vss iovdd iovss bias
cvdd vdd 0 10f
x1 bias vss nodevice
.ends pair

* hand netlist whose subcircuit line is misspelt
.subcircuit pair vdd vss iovdd iovss bias
cvdd vdd 0 10f
cbias bias 0 30f
.ends pair

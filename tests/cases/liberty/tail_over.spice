* hand netlist: 100 fF behind 1.232 MOhm, whose current drifts by 1.03 % of the charge over the last fifth of a 1 us window
.subckt tail vdd vss iovdd iovss bias
r1 vdd mid 1.232meg
c1 mid 0 100f
.ends tail

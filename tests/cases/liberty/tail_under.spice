* hand netlist: 100 fF behind 1.218 MOhm, whose current drifts by 0.97 % of the charge over the last fifth of a 1 us window
.subckt tail vdd vss iovdd iovss bias
r1 vdd mid 1.218meg
c1 mid 0 100f
.ends tail

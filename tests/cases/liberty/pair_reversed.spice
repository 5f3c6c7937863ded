* hand netlist: 10 fF on vdd, 30 fF on bias, 1, 2 and 3 fF on vss, iovdd and iovss, ports in the reverse order
.subckt pair bias iovss iovdd vss vdd
cvdd vdd 0 10f
cbias bias 0 30f
cvss vss 0 1f
ciovdd iovdd 0 2f
ciovss iovss 0 3f
.ends pair

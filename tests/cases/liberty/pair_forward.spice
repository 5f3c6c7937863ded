* hand netlist: 10 fF on vdd, 30 fF on bias, 1, 2 and 3 fF on vss, iovdd and iovss
.subckt pair vdd vss iovdd iovss bias
cvdd vdd 0 10f
cbias bias 0 30f
cvss vss 0 1f
ciovdd iovdd 0 2f
ciovss iovss 0 3f
.ends pair

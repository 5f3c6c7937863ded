* one npn13G2 with its base open, collector on vdd

.SUBCKT open_base
+ vdd vss iovdd iovss bias
xq1
+ vdd base vss vss
+ npn13G2
+ Nx='1' Ny='1' m='1'
.ENDS

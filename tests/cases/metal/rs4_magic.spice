* rs4 in the form of Magic's extracted netlist, written by hand with the stick file's net names
.subckt rs4 vdd vss iovdd iovss bias
X0 col s3 vss rhigh l=0.10147m w=0.5u b=0
X1 s2 s3 vss rhigh l=0.10147m w=0.5u b=0
X2 s2 s1 vss rhigh l=0.10147m w=0.5u b=0
X3 vdd s1 vss rhigh l=0.10147m w=0.5u b=0
Xq2 col n1 n2 vss npn13g2 nx=1
Xq3 col n2 n3 vss npn13g2 nx=1
Xq4 col n3 vss vss npn13g2 nx=1
Xq1 col vdd n1 vss npn13g2 nx=1
Cw0 bias iovss 1.09195e-14
Cw1 col vss 1.32215e-14
Cw2 iovdd n1 1.6837e-15
.ends rs4

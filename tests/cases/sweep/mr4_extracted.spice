* mr4, extracted by Magic
.subckt mr4 vdd vss iovdd iovss bias
X0 c2 net_65_13_57 vss rhigh l=0.10147m w=0.5u b=0
X1 c1 net_65_13_57 vss rhigh l=0.10147m w=0.5u b=0
X2 c1 net_55_13_57 vss rhigh l=0.10147m w=0.5u b=0
X3 bias net_55_13_57 vss rhigh l=0.10147m w=0.5u b=0
Xq2 c2 n1 n2 vss npn13g2 nx=1
Xq3 c2 n2 n3 vss npn13g2 nx=1
Xq4 vss n3 vss vss npn13g2 nx=1
Xq1 c1 vdd n1 vss npn13g2 nx=1
Rfloat0 net_55_14 0 1e15
Rfloat1 net_60_14 0 1e15
Rfloat2 net_65_14 0 1e15
Rfloat3 net_70_14 0 1e15
.ends mr4

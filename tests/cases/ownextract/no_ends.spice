* pair, extracted by Magic
.subckt pair vdd vss iovdd iovss bias
Cw0 vdd vss 2.6609e-13
Cw1 iovdd vss 4.23397e-14

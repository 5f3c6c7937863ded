rs4 leakage for the avalanche share (python -m duneclamp.avalanche)

* SUPPLIES AND CELL
Vdd vdd 0 {vdd}
Vio iovdd 0 3.3
xdut vdd 0 iovdd 0 vdd rs4

.options itl1=200

.control
op
let leak_ua = -1e6 * i(Vdd)
print leak_ua
.endc

.end

open-base npn13G2 current at the top of the 1.2 V rail

* SUPPLIES AND CELL
Vdd vdd 0 {vdd}
Vio iovdd 0 3.3
xdut vdd 0 iovdd 0 vdd open_base

.options itl1=200

.control
op
let leak_ua = -1e6 * i(Vdd)
print leak_ua
.endc

.end

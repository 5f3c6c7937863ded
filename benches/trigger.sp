rs4 string voltage at 1 mA

* SUPPLIES AND CELL
Vsup vdd 0 0
Vio iovdd 0 3.3
xdut vdd 0 iovdd 0 vdd rs4

.options itl1=200 itl2=100

* The sweep stops at 3.6 V. Above about 4.2 V, at well over 10 mA, the DC
* sweep no longer converges at every corner, and that voids the run.
.control
dc Vsup 0 3.6 10m
let istring = -i(Vsup)
meas dc v_1ma when istring=1m rise=1
print v_1ma
.endc

.end

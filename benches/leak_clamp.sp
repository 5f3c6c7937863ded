* Rail clamp leakage from vdd at the DC operating point, bias on vdd, iovdd at 3.3 V

* SUPPLIES AND CELL
Vsupply vdd 0 {vdd}
Vio iovdd 0 3.3
xdut vdd 0 iovdd 0 vdd rs4_trig

.options klu itl1=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let isupply = -i(Vsupply)
wrdata leak_clamp.txt v(vdd) isupply
.endc

.end

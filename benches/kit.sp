Leakage of the kit's sg13g2_IOPadVdd after a supply ramp

* SUPPLY AND CELL
* The RC clamp has a second, conducting DC solution (34 uA) that a cold
* operating point can land on, so vdd is ramped up from 0 V and held 1 ms.
Vdd vdd 0 pwl(0 0 10u {vdd})
Vio iovdd 0 3.3
Xclamp vdd 0 iovdd 0 bias kit_vdd_clamp

.options method=gear itl1=200 itl2=100 itl4=20

.control
tran 1u 1.01m 0 1u
let leak_na = -1e9 * i(Vdd)[length(time) - 1]
echo "leak_na $&leak_na"
.endc

.end

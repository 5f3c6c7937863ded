Power-up of the kit's sg13g2_IOPadVdd

* SUPPLY AND CELL
Vsupply supply 0 pwl(0 0 {ramp} 1.32)
Rsupply supply vdd 1
Vio iovdd 0 3.3
Xclamp vdd 0 iovdd 0 bias kit_vdd_clamp

.options method=gear itl1=200 itl2=100 itl4=20
.csparam stop={ramp + 20u}

.control
tran 5n $&stop 0 5n
let i_supply = -i(Vsupply)
let i_latch_ua = 1e6 * i_supply[length(time) - 1]
let i_ramp_ma = 1e3 * vecmax(i_supply)
echo "powerup $&i_latch_ua $&i_ramp_ma"
.endc

.end

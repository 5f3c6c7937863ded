* Rail clamp power-up, vdd ramped in 1 us and in 100 ns through 1 ohm, then held 20 us

* SUPPLIES AND CELL
.param ramp=1u
Vsupply supply 0 pwl(0 0 {ramp} {vdd})
Rsupply supply vdd 1
Vio iovdd 0 3.3
xdut vdd 0 iovdd 0 vdd rs4_trig

* reltol is 1e-4 because at the default 1e-3 the 50 to 90 V steps of the slow
* corner stopped with "timestep too small" on xq1 after the earlier steps.
.options klu method=gear reltol=1e-4 itl1=200 itl2=200 itl4=20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

alterparam ramp=1u
reset
tran 10n 21u 0 10n
let isupply = -i(Vsupply)
wrdata powerup_1us.txt v(vdd) isupply
destroy all

alterparam ramp=100n
reset
tran 10n 20.1u 0 10n
let isupply = -i(Vsupply)
wrdata powerup_100ns.txt v(vdd) isupply
destroy all
.endc

.end

* Rail clamp forced-current sweep from 1 uA to 1.33 A through the snapback

* DRIVE
* The current is 1 uA * 1.33e6^frac over a linear sweep of frac in 201
* points, so each point starts from the one before it and the sweep follows
* the snapback, where a voltage sweep stops at the peak. iovdd is left open,
* and its 1 GOhm only gives the DC point a path.
Vfrac frac 0 0
Bzap 0 vdd I = 1u * pow(1.33e6, v(frac))
Rio iovdd 0 1g
xdut vdd 0 iovdd 0 vdd rs4_trig

* reltol is 1e-4 because at the default 1e-3 the 50 to 90 V steps of the slow
* corner stopped with "timestep too small" on xq1 after the earlier steps.
.options klu method=gear reltol=1e-4 itl1=200 itl2=200 itl4=20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

dc Vfrac 0 1 0.005
wrdata trigger_clamp.txt v(vdd) v(xdut.base) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.col)
.endc

.end

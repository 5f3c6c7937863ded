* rs4_trig leakage at R = 8.944 kOhm, fast, 125 C, written by duneclamp.sweep
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include r8944.spice
.temp 125
.options itl1=200 itl2=100 gminsteps=10 srcsteps=10 reltol=1e-6 abstol=1e-15

vsupply vdd 0 1.8
vio iovdd 0 3.3
xdut vdd 0 iovdd 0 vdd rs4_trig

.control
option numdgt=7
op
let isupply = -i(vsupply)
print isupply > leak.txt
.endc
.end

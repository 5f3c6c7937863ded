rs4_trig's devices other than npn13G2, op at 1.32 V and 125 C

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt

* DEVICES OF cells/rs4_trig.spice WITHOUT ITS npn13G2
* The string's rhigh is one segment of rs4 at R = 10 kOhm, ending on vss in place of the collector node.
xr1 vdd vss vss rhigh w=0.5u l=3.38u
xro1 base vss vss rppd w=0.5u l=19.46u
xct base vdd base base sg13_hv_pmos w=10u l=10u ng=1 m=25
xdr iovdd vdd vss diodevss_2kv m=16
Vvss vss 0 0

* SUPPLIES
Vvdd vdd 0 1.32
Vio iovdd 0 3.3

.temp 125
.options itl1=200 itl2=100 gminsteps=1 srcsteps=1 reltol=1e-6 abstol=1e-15

.control
set num_threads=1
option numdgt=10
op
let vdd_current = -i(Vvdd)
print vdd_current v(base)
.endc

.end

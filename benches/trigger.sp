String voltage at 1 mA

* SUPPLIES AND CELLS
Vio iovdd 0 3.3
Vrs4 vrs4 0 0
xrs4 vrs4 0 iovdd 0 vrs4 rs4
Vmr4 vmr4 0 0
xmr4 vmr4 0 iovdd 0 vmr4 mr4

.options itl1=200 itl2=100

* rs4 is swept to 3.6 V because above about 4.2 V, at well over 10 mA, its DC
* sweep no longer converges at every corner. mr4 reaches 1 mA near 4 V, since
* three of its four transistors carry base current only.
.control
dc Vrs4 0 3.6 10m
let istring = -i(Vrs4)
meas dc rs4_v_1ma when istring=1m rise=1
print rs4_v_1ma
dc Vmr4 0 4.6 10m
let istring = -i(Vmr4)
meas dc mr4_v_1ma when istring=1m rise=1
print mr4_v_1ma
.endc

.end

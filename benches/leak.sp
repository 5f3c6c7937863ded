String leakage at the top of the 1.2 V rail

* SUPPLIES AND CELLS
* Each string has its own supply, so each current is read alone. bias is tied to vdd.
Vio iovdd 0 3.3
Vrs4 vrs4 0 {vdd}
xrs4 vrs4 0 iovdd 0 vrs4 rs4
Vmr4 vmr4 0 {vdd}
xmr4 vmr4 0 iovdd 0 vmr4 mr4

.options itl1=200

.control
op
let rs4_leak_ua = -1e6 * i(Vrs4)
let mr4_leak_ua = -1e6 * i(Vmr4)
print rs4_leak_ua mr4_leak_ua
.endc

.end

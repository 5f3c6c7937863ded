rs4 at R = 10 kOhm and mr4 at R = 20 kOhm, leakage at 1.32 V and 125 C by op, npn13G2 self-heating set by heat

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

* heat=0 passes selft=0 to every npn13G2, which sets the card's rth to 0
.param heat=1

* STRINGS AS THE SWEEP WRITES THEM
* One rhigh segment each, as duneclamp.sweep draws the swept resistor
.subckt rs4_10k vdd vss
xq1 col vdd n1 vss npn13G2 Nx=1 selft={heat}
xq2 col n1 n2 vss npn13G2 Nx=1 selft={heat}
xq3 col n2 n3 vss npn13G2 Nx=1 selft={heat}
xq4 col n3 vss vss npn13G2 Nx=1 selft={heat}
xr1 vdd col vss rhigh w=0.5u l=3.38u
.ends

.subckt mr4_20k vdd vss bias
xq1 c1 vdd n1 vss npn13G2 Nx=1 selft={heat}
xq2 c2 n1 n2 vss npn13G2 Nx=1 selft={heat}
xq3 c2 n2 n3 vss npn13G2 Nx=1 selft={heat}
xq4 vss n3 vss vss npn13G2 Nx=1 selft={heat}
xra1 bias c1 vss rhigh w=0.5u l=6.76u
xrb1 c1 c2 vss rhigh w=0.5u l=6.76u
.ends

* SUPPLIES
* Each string has its own supply, and mr4's bias sits on its supply as on the leak benches.
Vrs4 vrs4 0 1.32
xrs4 vrs4 0 rs4_10k
Vmr4 vmr4 0 1.32
xmr4 vmr4 0 vmr4 mr4_20k

.temp 125
.options itl1=200 itl2=100 gminsteps=1 srcsteps=1 reltol=1e-6 abstol=1e-15

.control
set num_threads=1
option numdgt=10
op
let rs4_leak = -i(Vrs4)
let mr4_leak = -i(Vmr4)
print rs4_leak mr4_leak
print v(xrs4.xq4.t) v(xmr4.xq4.t)
.endc

.end

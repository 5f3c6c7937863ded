rs4 shunt length study at the leakiest point (hbt_bcs, res_bcs, 125 C, 1.32 V)
* ngspice -b rs4_shunt_length.sp, beside a copy of the kit's .spiceinit with PDK=ihp-sg13g2

.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.options temp=125

* STRING WITH A SHUNT OF FOUR EQUAL RHIGH SEGMENTS
.subckt rs4_shunt vdd vss length=100u
xq1 col vdd n1 vss npn13G2 Nx=1
xq2 col n1 n2 vss npn13G2 Nx=1
xq3 col n2 n3 vss npn13G2 Nx=1
xq4 col n3 vss vss npn13G2 Nx=1
xr1 vdd s1 vss rhigh w=0.5u l={length}
xr2 s1 s2 vss rhigh w=0.5u l={length}
xr3 s2 s3 vss rhigh w=0.5u l={length}
xr4 s3 col vss rhigh w=0.5u l={length}
.ends

* ONE SUPPLY PER LENGTH
v25 a25 0 1.32
v50 a50 0 1.32
v100 a100 0 1.32
v101 a101 0 1.32
v150 a150 0 1.32
x25 a25 0 rs4_shunt length=25u
x50 a50 0 rs4_shunt length=50u
x100 a100 0 rs4_shunt length=100u
x101 a101 0 rs4_shunt length=101.47u
x150 a150 0 rs4_shunt length=150u

.control
op
let leak_25u = -1e6*i(v25)
let leak_50u = -1e6*i(v50)
let leak_100u = -1e6*i(v100)
let leak_101u47 = -1e6*i(v101)
let leak_150u = -1e6*i(v150)
print leak_25u leak_50u leak_100u leak_101u47 leak_150u
.endc
.end

mr4 and rs4 leakage against the bias resistance (1.32 V, 125 C)
* ngspice -b mr4_bias_r.sp, beside a copy of the kit's .spiceinit with PDK=ihp-sg13g2.
* The typical corner is below; the bcs and wcs runs change both .lib lines.

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.options temp=125 itl1=500

* STRINGS WITH ONE RHIGH SEGMENT A RESISTOR
* Nominal R is 1360 ohm/sq times l / (w - 0.04 um), the sheet figure of cellparams.
.param length=10u
.subckt mr4_bias vdd vss bias length=10u
xq1 c1 vdd n1 vss npn13G2 Nx=1
xq2 c2 n1 n2 vss npn13G2 Nx=1
xq3 c2 n2 n3 vss npn13G2 Nx=1
xq4 vss n3 vss vss npn13G2 Nx=1
xra bias c1 vss rhigh w=0.5u l={length}
xrb c1 c2 vss rhigh w=0.5u l={length}
.ends
.subckt rs4_shunt vdd vss length=10u
xq1 col vdd n1 vss npn13G2 Nx=1
xq2 col n1 n2 vss npn13G2 Nx=1
xq3 col n2 n3 vss npn13G2 Nx=1
xq4 col n3 vss vss npn13G2 Nx=1
xr vdd col vss rhigh w=0.5u l={length}
.ends

Vmr4 vmr4 0 1.32
xmr4 vmr4 0 vmr4 mr4_bias length={length}
Vrs4 vrs4 0 1.32
xrs4 vrs4 0 rs4_shunt length={length}

* 19 points from 2 kOhm to 10 MOhm
.control
foreach l 0.6765u 1.086u 1.743u 2.797u 4.49u 7.207u 11.57u 18.57u 29.8u 47.83u 76.78u 123.2u 197.8u 317.5u 509.6u 817.9u 1313u 2107u 3382u
  alterparam length = $l
  reset
  op
  let r_kohm = 1.36 * $l * 1e6 / 0.46
  let mr4_na = -1e9 * i(Vmr4)
  let rs4_na = -1e9 * i(Vrs4)
  echo point $&r_kohm $&mr4_na $&rs4_na
  destroy all
end
.endc

.end

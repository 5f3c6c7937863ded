* rs4_trig by hand for the clamp benches: 180 clamp devices, Ro 10 kOhm, 10 pF ideal trigger capacitor

.SUBCKT rs4_trig vdd vss iovdd iovss bias

* STRING
xq1 col vdd n1 vss npn13G2 Nx=1
xq2 col n1 n2 vss npn13G2 Nx=1
xq3 col n2 n3 vss npn13G2 Nx=1
xq4 col n3 base vss npn13G2 Nx=1
xr1 vdd s1 vss rhigh w=0.5u l=101.47u
xr2 s1 s2 vss rhigh w=0.5u l=101.47u
xr3 s2 s3 vss rhigh w=0.5u l=101.47u
xr4 s3 col vss rhigh w=0.5u l=101.47u

* CLAMP ARRAY
xqc vdd base vss vss npn13G2 Nx=10 m=180
xro1 base vss vss rppd w=1u l=38.65u      $ 10.0 kOhm at res_typ

* PULSE TRIGGER
cct vdd base 10p

* REVERSE DIODE
xdr iovdd vdd vss diodevss_2kv m=1

.ENDS

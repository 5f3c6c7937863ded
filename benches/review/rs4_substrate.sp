rs4 substrate current of each npn13G2, by forced current into vdd and by vdd below vss
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.options temp=25 itl1=300

* STRING OF cells/rs4.spice, EACH SUBSTRATE ON ITS OWN SOURCE
xq1 col vdd n1 sub1 npn13G2 Nx=1
xq2 col n1 n2 sub2 npn13G2 Nx=1
xq3 col n2 n3 sub3 npn13G2 Nx=1
xq4 col n3 0 sub4 npn13G2 Nx=1
xr1 vdd s1 0 rhigh w=0.5u l=101.47u
xr2 s1 s2 0 rhigh w=0.5u l=101.47u
xr3 s2 s3 0 rhigh w=0.5u l=101.47u
xr4 s3 col 0 rhigh w=0.5u l=101.47u
vsub1 sub1 0 0
vsub2 sub2 0 0
vsub3 sub3 0 0
vsub4 sub4 0 0

* DRIVE
iforce 0 vdd 0
vrail rail 0 0
rsense rail vdd 1e12

.control
foreach current 1e-3 1e-2
  alter iforce dc = $current
  op
  let share = i(vsub1) / $current
  echo "forced $current A: vdd $&v(vdd) V, col $&v(col) V, Q1 substrate $&i(vsub1) A, share $&share"
end
alter iforce dc = 0
alter rsense = 1e-3
foreach level 1.2 -1.0
  alter vrail dc = $level
  op
  echo "vdd $level V: supply $&i(vrail) A, Q1 substrate $&i(vsub1) A, Q4 substrate $&i(vsub4) A"
end
.endc
.end

rs4_trig with vdd pulled 1 uA to 1.33 A below vss, diodevss_2kv with its pad pin or its guard ring off vdd

.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt

.param ro=10k shunt=1meg guard=1 padpin=1 diodes=1

* RS4 STRING
Xq1 col vdd n1 sub npn13G2 Nx=1
Xq2 col n1 n2 sub npn13G2 Nx=1
Xq3 col n2 n3 sub npn13G2 Nx=1
Xq4 col n3 base sub npn13G2 Nx=1
Rshunt vdd col {shunt}

* CLAMP ARRAY
Xclamp vdd base emit sub npn13G2 Nx=10 m=45
Ro base 0 {ro}
Vemit emit 0 0
Vsub sub 0 0

* VSS TO VDD DIODE
* The pad pin is on vdd through Vpad, so the junction whose perimeter is
* drawn can be read apart from the guard ring's substrate diode. guard=0
* leaves the ring on a node of its own (iovdd, unpowered during a zap), and
* padpin=0 cuts the pad pin.
Xdiode ring pad 0 diodevss_2kv m={diodes}
.if (padpin == 1)
Vpad pad vdd 0
.else
Vpad pad open 0
Ropen open 0 1g
.endif
.if (guard == 1)
Vring ring vdd 0
.else
Rring ring 0 1g
.endif

* DRIVE
Vfrac frac 0 0
Bzap vdd 0 I = 1u * pow(1.33e6, v(frac))

.options itl2=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* both pins on vdd, ring apart, pad pin cut
foreach celsius 25 125
  foreach hookup 1 2 3
    if $hookup = 1
      set name = both
      alterparam guard=1
      alterparam padpin=1
    end
    if $hookup = 2
      set name = ringapart
      alterparam guard=0
      alterparam padpin=1
    end
    if $hookup = 3
      set name = padcut
      alterparam guard=1
      alterparam padpin=0
    end
    alterparam diodes=1
    reset
    option temp=$celsius
    dc Vfrac 0 1 0.005
    let reverse = -v(base)
    let pad_ma = 1e3 * i(Vpad)
    let clamp_ma = -1e3 * i(Vemit)
    let sub_ma = -1e3 * i(Vsub)
    wrdata diode-{$name}-t{$celsius}.txt v(vdd) reverse pad_ma clamp_ma sub_ma
    destroy all
  end
end

* ring apart, diodes in parallel
foreach count 2 4 8 16
  alterparam guard=0
  alterparam padpin=1
  alterparam diodes=$count
  reset
  option temp=125
  dc Vfrac 0 1 0.005
  let reverse = -v(base)
  let pad_ma = 1e3 * i(Vpad)
  let clamp_ma = -1e3 * i(Vemit)
  let sub_ma = -1e3 * i(Vsub)
  wrdata diode-ringapart-m{$count}-t125.txt v(vdd) reverse pad_ma clamp_ma sub_ma
  destroy all
end

* one operating point at -1.33 A, without the sweep
alterparam guard=1
alterparam padpin=1
alterparam diodes=1
reset
option temp=25
alter Vfrac dc=1
op
let reverse = -v(base)
print v(vdd) reverse
.endc

.end

rs4_trig rail voltage and device temperature at 1.33 A against the size of the clamp array

.lib cornerHBT.lib hbt_typ

.param ro=10k shunt=1meg count=45 selft=1

* RS4 STRING
Xq1 col vdd n1 sub npn13G2 Nx=1
Xq2 col n1 n2 sub npn13G2 Nx=1
Xq3 col n2 n3 sub npn13G2 Nx=1
Xq4 col n3 base sub npn13G2 Nx=1
Rshunt vdd col {shunt}

* CLAMP ARRAY
* No strap metal, so every figure is the least the array can read.
Xclamp vdd base 0 sub npn13G2 Nx=10 m={count} selft={selft}
Ro base 0 {ro}
Vsub sub 0 0

* DRIVE
Vfrac frac 0 0
Bzap 0 vdd I = 1u * pow(1.33e6, v(frac))

.options itl2=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* The hbt corners differ only in these scale factors of cornerHBT.lib, so
* one deck walks all three with alterparam.
foreach corner 1 2 3
  if $corner = 1
    set name = typ
    alterparam vbic_cje = 1.0
    alterparam vbic_cjc = 1.0
    alterparam vbic_cjcp = 1.0
    alterparam vbic_is = 1.0
    alterparam vbic_ibei = 1.0
    alterparam vbic_re = 1.0
    alterparam vbic_rcx = 1.0
    alterparam vbic_rbx = 1.0
    alterparam vbic_tf = 1.0
  end
  if $corner = 2
    set name = wcs
    alterparam vbic_cje = 1.17
    alterparam vbic_cjc = 1.13
    alterparam vbic_cjcp = 1.11
    alterparam vbic_is = 0.74
    alterparam vbic_ibei = 1.33
    alterparam vbic_re = 1.27
    alterparam vbic_rcx = 1.21
    alterparam vbic_rbx = 1.12
    alterparam vbic_tf = 1.11
  end
  if $corner = 3
    set name = bcs
    alterparam vbic_cje = 0.83
    alterparam vbic_cjc = 0.87
    alterparam vbic_cjcp = 0.89
    alterparam vbic_is = 1.26
    alterparam vbic_ibei = 0.67
    alterparam vbic_re = 0.73
    alterparam vbic_rcx = 0.79
    alterparam vbic_rbx = 0.88
    alterparam vbic_tf = 0.89
  end
  foreach devices 45 60 90 135 180
    foreach heat 1 0
      foreach celsius -40 25 125
        alterparam count=$devices
        alterparam selft=$heat
        reset
        option temp=$celsius
        dc Vfrac 0 1 0.005
        let rise = v(xclamp.t)
        wrdata size-{$name}-m{$devices}-sh{$heat}-t{$celsius}.txt v(vdd) v(base) rise
        destroy all
      end
    end
  end
end
.endc

.end

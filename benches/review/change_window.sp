rs4_trig window search over shunt and Ro, every hbt corner, -40 to 125 C, four and three stages

.lib cornerHBT.lib hbt_typ

.param ro=10k shunt=1meg forced=1 stages=4

* TRIGGER STRING
Xq1 col vdd n1 sub npn13G2 Nx=1
Xq2 col n1 n2 sub npn13G2 Nx=1
.if (stages == 4)
Xq3 col n2 n3 sub npn13G2 Nx=1
Xq4 col n3 base sub npn13G2 Nx=1
.else
Xq3 col n2 base sub npn13G2 Nx=1
.endif
Rshunt vdd col {shunt}

* CLAMP ARRAY
Vmetal vdd coll 0
Xclamp coll base emit sub npn13G2 Nx=10 m=45
Ro base 0 {ro}
Vemit emit 0 0
Vsub sub 0 0

* DRIVE
.if (forced == 1)
Vfrac frac 0 0
Bzap 0 vdd I = 1u * pow(1.33e6, v(frac))
.else
Vrail vdd 0 0
.endif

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

  foreach count 4 3
    foreach shunt 1k 3k 10k 30k 100k 300k 1meg 3meg 10meg
      foreach base_r 1k 3k 10k 30k 100k 300k 1meg
        alterparam stages=$count
        alterparam shunt=$shunt
        alterparam ro=$base_r

        * forced current, 1 uA to 1.33 A
        foreach celsius -40 25 125
          alterparam forced=1
          reset
          option temp=$celsius
          dc Vfrac 0 1 0.005
          wrdata sweep-s{$count}-{$name}-t{$celsius}-rs{$shunt}-ro{$base_r}.txt v(vdd) v(coll) v(base)
          destroy all
        end

        * rail from 0 V to 1.32 V
        foreach celsius 25 75 125
          alterparam forced=0
          reset
          option temp=$celsius
          dc Vrail 0 1.32 0.02
          let leak_ua = -1e6 * i(Vrail)[66]
          echo leak_ua s$count $name $celsius $shunt $base_r $&leak_ua
          destroy all
        end
      end
    end
  end
end
.endc

.end

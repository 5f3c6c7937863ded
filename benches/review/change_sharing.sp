rs4_trig clamp as one device and the other 44, forced current 1 uA to 1.33 A, self-heating on and off

.lib cornerHBT.lib hbt_typ

.param ro=10k shunt=1meg selft=1 ballast=0

* RS4 STRING
Xq1 col vdd n1 sub npn13G2 Nx=1
Xq2 col n1 n2 sub npn13G2 Nx=1
Xq3 col n2 n3 sub npn13G2 Nx=1
Xq4 col n3 base sub npn13G2 Nx=1
Rshunt vdd col {shunt}

* CLAMP ARRAY
* One device runs 1 K warmer than the other 44, which seeds any current
* hogging. ballast is each device's own emitter metal.
Xone vdd base eone sub npn13G2 Nx=10 selft={selft} dtemp=1
Xrest vdd base erest sub npn13G2 Nx=10 m=44 selft={selft}
Rone eone sone {max(ballast, 1e-6)}
Rrest erest srest {max(ballast / 44, 1e-6)}
Vone sone 0 0
Vrest srest 0 0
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

foreach heat 1 0
  foreach strap 0 0.5
    foreach celsius 25 125
      alterparam selft=$heat
      alterparam ballast=$strap
      reset
      option temp=$celsius
      dc Vfrac 0 1 0.005
      let one_ma = 1e3 * i(Vone)
      let ratio = 45 * i(Vone) / (i(Vone) + i(Vrest))
      let rise = v(xone.t)
      wrdata share-heat{$heat}-ballast{$strap}-t{$celsius}.txt v(vdd) one_ma ratio rise
      destroy all
    end
  end
end
.endc

.end

rs4_trig with vdd below vss, hbt_typ and res_typ at 25 C and 125 C

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt

.param drawn=0 ro=10k rmetal=0 forced=0 with_diode=0
.include rs4_trig_study.inc

* DRIVE
.if (forced == 1)
Vfrac frac 0 0
Bzap vdd 0 I = 1u * pow(1.33e6, v(frac))  $ pulls vdd below vss
.else
Vrail vdd 0 0
.endif

* VSS TO VDD DIODE
* The rail is the diode's pad here, so its pad and vdd pins both go to vdd.
.if (with_diode == 1)
Xdiode vdd vdd 0 diodevss_2kv
.endif

.options itl2=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* fixed rail voltages
foreach celsius 25 125
  foreach shunt 0 1
    foreach base_r 10k 30k 100k
      alterparam forced=0
      alterparam with_diode=0
      alterparam drawn=$shunt
      alterparam ro=$base_r
      reset
      option temp=$celsius
      dc Vrail 0 -1.7 -0.1
      wrdata rail-t{$celsius}-d{$shunt}-ro{$base_r}.txt v(vdd) v(n1) v(n2) v(n3) v(base) i(Vrail) i(Vsub) i(Vemit)
      destroy all
    end
  end
end

* forced negative zap, without and with the diode
foreach celsius 25 125
  foreach diode 0 1
    alterparam forced=1
    alterparam with_diode=$diode
    alterparam drawn=0
    alterparam ro=10k
    reset
    option temp=$celsius
    dc Vfrac 0 1 0.005
    wrdata zap-t{$celsius}-diode{$diode}.txt v(vdd) v(base) i(Vsub) i(Vemit)
    destroy all
  end
end
.endc

.end

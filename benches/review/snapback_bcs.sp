rs4_trig forced-current sweep from 1 uA to 1.33 A, hbt_bcs and res_bcs at 125 C and -40 C

.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs

.param drawn=0 ro=10k rmetal=0
.include rs4_trig_study.inc

* Log-spaced current from a linear sweep of frac, 1 uA * 1.33e6^frac, so
* every point starts from the one before it through the snapback.
Vfrac frac 0 0
Bzap 0 vdd I = 1u * pow(1.33e6, v(frac))

.options itl2=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach celsius 125 -40
  foreach shunt 0 1
    foreach base_r 10k 30k 100k
      foreach metal 0 3
        alterparam drawn=$shunt
        alterparam ro=$base_r
        alterparam rmetal=$metal
        reset
        option temp=$celsius
        dc Vfrac 0 1 0.005
        wrdata bcs-t{$celsius}-d{$shunt}-ro{$base_r}-rm{$metal}.txt v(vdd) v(coll) v(base)
        destroy all
      end
    end
  end
end
.endc

.end

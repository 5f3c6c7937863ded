* Rail clamp TLP, high current in coarse steps to past 1.5 A

* DRIVE
* A 50 ohm line drives vdd against vss with a pulse that rises for 10 ns,
* stays flat to 100 ns and falls for 10 ns. iovdd is left open, and its
* 1 GOhm only gives the DC point a path.
.param amplitude=0
Vtlp line 0 pulse(0 {amplitude} 0 10n 10n 90n)
Rtlp line vdd 50
Rio iovdd 0 1g
xdut vdd 0 iovdd 0 vdd rs4_trig

* reltol is 1e-4 because at the default 1e-3 the 50 to 90 V steps of the slow
* corner stopped with "timestep too small" on xq1 after the earlier steps.
* KLU and a largest step of 0.5 ns keep the extracted array with its metal
* network fast. Against 0.1 ns the figures moved by 1 mV or less.
* trtol is 1, not the default 7, because on the extracted cell at the slow
* corner a long step into the fast dip of n1 near 0.8 V on the rising edge
* stopped the 50 V step with "timestep too small" on the array.
.options klu method=gear reltol=1e-4 itl1=200 itl2=200 itl4=20 trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* The list is written first, so the reader can tell a missing step.
set amplitudes = ( 1 2 3 5 10 20 30 40 50 60 65 70 75 80 90 )
echo $amplitudes > tlp_high_list.txt

foreach amplitude $amplitudes
  alterparam amplitude=$amplitude
  reset
  tran 0.1n 120n 0 0.5n
  let itlp = -i(Vtlp)
  wrdata tlp_high_{$amplitude}.txt v(vdd) itlp v(xdut.base) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.col)
  destroy all
end
.endc

.end

TLP steps on the kit's sg13g2_IOPadVdd

* SOURCE AND CELL
* The amplitude is the open-circuit voltage of the 50 ohm source. Each pulse
* has 10 ns edges and 90 ns between them, so it is 100 ns wide at half height.
Vtlp source 0 pulse(0 0 0 10n 10n 90n 1)
Rsource source vdd 50
Xclamp vdd 0 iovdd 0 bias kit_vdd_clamp

.options method=gear itl1=200 itl2=100 itl4=20

* STEPS
* $amplitudes is set by the runner. Each step is read as the means over
* 70 to 90 ns and the extremes of vdd over the whole step.
.control
foreach amplitude $amplitudes
  alter @Vtlp[pulse] = [ 0 $amplitude 0 10n 10n 90n 1 ]
  tran 0.2n 120n 0 0.2n
  meas tran v_mean avg v(vdd) from=70n to=90n
  meas tran i_mean avg i(Vtlp) from=70n to=90n
  meas tran v_max max v(vdd) from=0 to=120n
  meas tran v_min min v(vdd) from=0 to=120n
  let i_step = -i_mean
  echo "tlp_step $amplitude $&v_mean $&i_step $&v_max $&v_min"
  destroy all
end
.endc

.end

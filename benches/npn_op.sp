npn13G2 of Nx=1 in forward and reverse active at 25, 75 and 125 C (python -m duneclamp.npnop)

* FORWARD DEVICE
* In the string each stage runs with its B-E junction forward and VBC near
* 0 V, so the forward figures are taken at VBC = 0 with VCE = VBE. Base and
* collector are driven from one node through separate 0 V sources, which
* holds VBC at 0 V and still reads IC and IB apart. A plain wire from
* collector to base would read only their sum.
* The substrate sits on the collector node in both sweeps, so the
* collector-substrate junction stays at 0 V and none of its leakage enters
* IC. In the string that junction is reverse biased by the collector node,
* and its leakage is a path of its own.
* The bias is a soft-plus of a swept voltage, 25 mV ln(1 + exp(v)), so that
* the steps are even in log current from the linear region, where 1 fA at
* 125 C needs under 0.1 mV, to 1.25 mV steps at 1 mA.
Vforward_sweep forward_sweep 0 0
Bforward forward 0 V = 0.025 * ln(1 + exp(v(forward_sweep)))
Vbase forward b 0
Vcollector forward c 0
Vsubstrate forward s 0
Vemitter e 0 0
xforward c b e s npn13G2 Nx=1

* REVERSE DEVICE
* VBE = 0 V with the B-C junction forward. Base and emitter are driven
* together and the collector and substrate sit at 0 V, so no junction to the
* substrate is forward biased from the collector side.
Vreverse_sweep reverse_sweep 0 0
Breverse reverse 0 V = 0.025 * ln(1 + exp(v(reverse_sweep)))
Vreverse_base reverse rb 0
Vreverse_emitter reverse re 0
Vreverse_collector rc 0 0
Vreverse_substrate rs 0 0
xreverse rc rb re rs npn13G2 Nx=1

* At 1 fA and 125 C the base current is 42 aA. The default gmin of 1e-12 S
* across each junction and the default abstol of 1 pA would swamp it, so
* both are set far below. An abstol of 1e-18 A or less fails to converge
* with the card's self-heating node, at hbt_typ near 0.27 V.
.options itl1=200 itl2=100 gmin=1e-18 abstol=1e-17 reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* The list is written first, so the reader can tell a missing temperature.
set temperatures = ( 25 75 125 )
echo $temperatures > npn_op_list.txt

foreach temperature $temperatures
  option temp=$temperature

  dc Vforward_sweep -14 40 0.05
  let bias = v(forward)
  let collector_current = i(Vcollector)
  let base_current = i(Vbase)
  let emitter_current = i(Vemitter)
  wrdata npn_op_forward_{$temperature}.txt bias collector_current base_current emitter_current
  destroy all

  * Collector current out of the collector, emitter current into the emitter
  dc Vreverse_sweep -14 40 0.05
  let bias = v(reverse)
  let collector_current = i(Vreverse_collector)
  let base_current = i(Vreverse_base)
  let emitter_current = i(Vreverse_emitter)
  wrdata npn_op_reverse_{$temperature}.txt bias collector_current base_current emitter_current
  destroy all
end
.endc

.end

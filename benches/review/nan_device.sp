One npn13G2 with every terminal at 0 V, op stopped after its first Newton step, npn13G2 self-heating set by heat

.lib cornerHBT.lib hbt_typ

* heat=0 passes selft=0 to the npn13G2, which sets the card's rth to 0
.param heat=1

Vsupply c 0 0
xq c c 0 0 npn13G2 Nx=1 selft={heat}

.temp 125

* One Newton iteration with gmin and source stepping off, so that the op
* fails right after the load that reads the first solution. A message on
* the thermal node then comes from that first solution, which was made
* from the junction start voltages alone.
.options itl1=1 gminsteps=0 srcsteps=0

.control
set num_threads=1
op
.endc

.end

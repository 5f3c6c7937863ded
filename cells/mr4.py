import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import hdl21 as h
from ihp_hdl21.pdk_data import IhpHbtParams, IhpResParams
from ihp_hdl21.primitives import NPN13G2

from duneclamp import cellparams
from rs4 import RESISTORS, netlist_text, run


def mr4(params=cellparams.MR4) -> h.Module:
    module = h.Module(name="mr4")
    for port in ("vdd", "vss", "iovdd", "iovss", "bias"):
        module.add(h.Port(name=port))
    vdd, vss, bias = module.vdd, module.vss, module.bias
    c1 = module.add(h.Signal(name="c1"))
    c2 = module.add(h.Signal(name="c2"))

    # DIODE STRING
    # Q4's collector sits on its emitter, so Q4 is a plain B-E diode to vss.
    nodes = [vdd] + [module.add(h.Signal(name=f"n{stage}")) for stage in range(1, 4)] + [vss]
    collectors = [c1, c2, c2, vss]
    hbt = NPN13G2(IhpHbtParams(Nx=params.Nx))
    for stage in range(1, 5):
        module.add(hbt(c=collectors[stage - 1], b=nodes[stage - 1], e=nodes[stage], bn=vss), name=f"q{stage}")

    # BIAS RESISTORS
    size = IhpResParams(w=params.drawn_width * h.prefix.µ, l=params.length * h.prefix.µ)
    resistor = RESISTORS[params.kind](size)
    for prefix, start, end in (("ra", bias, c1), ("rb", c1, c2)):
        joints = [module.add(h.Signal(name=f"{prefix[1]}{index}")) for index in range(1, params.segments)]
        chain = [start] + joints + [end]
        for index in range(1, params.segments + 1):
            module.add(resistor(p=chain[index - 1], n=chain[index], b=vss), name=f"{prefix}{index}")

    return module


def main(argv=None) -> int:
    return run("mr4", mr4, cellparams.MR4, argv)


if __name__ == "__main__":
    sys.exit(main())

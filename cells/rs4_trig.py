import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import hdl21 as h
from ihp_hdl21.pdk_data import IhpEsdParams, IhpHbtParams, IhpMosHvParams, IhpResParams
from ihp_hdl21.primitives import DIODEVSS_2KV, HV_NMOS, HV_PMOS, NPN13G2

from duneclamp import cellparams
from rs4 import RESISTORS, add_string, netlist_text, run

TRIGGERS = {"sg13_hv_pmos": HV_PMOS, "sg13_hv_nmos": HV_NMOS}


def rs4_trig(params=cellparams.RS4_TRIG) -> h.Module:
    module = h.Module(name="rs4_trig")
    for port in ("vdd", "vss", "iovdd", "iovss", "bias"):
        module.add(h.Port(name=port))
    vdd, vss = module.vdd, module.vss
    base = module.add(h.Signal(name="base"))

    # STRING INTO THE CLAMP BASE
    add_string(module, params.string, base)

    # CLAMP
    clamp = NPN13G2(IhpHbtParams(Nx=params.Nx, m=params.N))
    module.add(clamp(c=vdd, b=base, e=vss, bn=vss), name="qc")

    # RO
    joints = [module.add(h.Signal(name=f"o{index}")) for index in range(1, params.ro_segments)]
    chain = [base] + joints + [vss]
    size = IhpResParams(w=params.ro_drawn_width * h.prefix.µ, l=params.ro_length * h.prefix.µ)
    resistor = RESISTORS[params.ro_kind](size)
    for index in range(1, params.ro_segments + 1):
        module.add(resistor(p=chain[index - 1], n=chain[index], b=vss), name=f"ro{index}")

    # TRIGGER
    # The pmos sits in accumulation with its NWell on base; the nmos inverts over the substrate.
    if params.trigger != cellparams.NO_TRIGGER:
        w, l, ng, m = params.trigger_size
        device = TRIGGERS[params.trigger](IhpMosHvParams(w=w * h.prefix.µ, l=l * h.prefix.µ, ng=ng, m=m))
        body = base if params.trigger == "sg13_hv_pmos" else vss
        module.add(device(d=base, g=vdd, s=base, b=body), name="ct")

    # REVERSE DIODE
    # Its guard ring goes on iovdd, so a negative zap must pass the diode's own junction.
    diode = DIODEVSS_2KV(IhpEsdParams(m=params.K))
    module.add(diode(vdd=module.iovdd, pad=vdd, vss=vss), name="dr")

    return module


def main(argv=None) -> int:
    return run("rs4_trig", rs4_trig, cellparams.RS4_TRIG, argv)


if __name__ == "__main__":
    sys.exit(main())

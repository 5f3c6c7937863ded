import math
import sys
from pathlib import Path

TOP_CURRENT = 1.33
BOTTOM_CURRENT = 1e-6
SNAPBACK_DROP = 1e-3  # volts below the running peak that count as snapback


def current(frac):
    return BOTTOM_CURRENT * (TOP_CURRENT / BOTTOM_CURRENT) ** frac


def frac_of(amps):
    return math.log(amps / BOTTOM_CURRENT) / math.log(TOP_CURRENT / BOTTOM_CURRENT)


def load(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def at(fracs, volts, amps):
    x = frac_of(amps)
    if x > fracs[-1] + 1e-9:
        return None
    for k in range(1, len(fracs)):
        if fracs[k] >= x - 1e-9:
            t = (x - fracs[k - 1]) / (fracs[k] - fracs[k - 1])
            return volts[k - 1] + t * (volts[k] - volts[k - 1])
    return volts[-1]


def figures(path):
    data = load(path)
    fracs = data["v-sweep"]
    rail = data["v(vdd)"]

    # peak before snapback
    peak = 0
    snapped = False
    for k in range(1, len(rail)):
        if rail[k] > rail[peak]:
            peak = k
        elif rail[k] < rail[peak] - SNAPBACK_DROP:
            snapped = True
            break

    # lowest point after the peak
    if snapped:
        low = min(range(peak, len(rail)), key=lambda k: rail[k])
    else:
        low = None

    return {
        "last_a": current(fracs[-1]),
        "v_t1": rail[peak] if snapped else None,
        "i_t1": current(fracs[peak]) if snapped else None,
        "v_10ma": at(fracs, rail, 10e-3),
        "v_100ma": at(fracs, rail, 100e-3),
        "v_1a33": at(fracs, rail, TOP_CURRENT),
        "v_low": rail[low] if low is not None else None,
        "i_low": current(fracs[low]) if low is not None else None,
        "low_at_end": low == len(rail) - 1,
        "coll_1a33": at(fracs, data["v(coll)"], TOP_CURRENT),
    }


def show(value, scale=1.0, digits=3):
    if value is None:
        return "-"
    return f"{value * scale:.{digits}f}"


def snapback(paths):
    print("run | last A | v_t1 V | at mA | V 10mA | V 100mA | V 1.33A | lowest V | at mA | end | coll 1.33A")
    for path in paths:
        f = figures(path)
        print(" | ".join([
            Path(path).stem,
            show(f["last_a"], digits=4),
            show(f["v_t1"]),
            show(f["i_t1"], 1e3, 4),
            show(f["v_10ma"]),
            show(f["v_100ma"]),
            show(f["v_1a33"]),
            show(f["v_low"]),
            show(f["i_low"], 1e3, 1),
            "yes" if f["low_at_end"] else "no",
            show(f["coll_1a33"]),
        ]))


def rail(paths):
    print("run | vdd V | clamp E-B reverse V | string E-B reverse max V | rail mA | substrate mA | clamp emitter mA")
    for path in paths:
        data = load(path)
        for target in (-0.7, -1.0, -1.7):
            k = min(range(len(data["v(vdd)"])), key=lambda j: abs(data["v(vdd)"][j] - target))
            nodes = [data[name][k] for name in ("v(vdd)", "v(n1)", "v(n2)", "v(n3)", "v(base)")]
            string_reverse = max(nodes[j + 1] - nodes[j] for j in range(4))
            print(" | ".join([
                Path(path).stem,
                show(nodes[0], digits=2),
                show(-nodes[4]),
                show(string_reverse),
                show(data["i(Vrail)"][k], 1e3, 2),
                show(-data["i(Vsub)"][k], 1e3, 2),
                show(-data["i(Vemit)"][k], 1e3, 2),
            ]))


def zap(paths):
    print("run | pulled A | vdd V | clamp E-B reverse V | substrate mA | clamp emitter mA")
    for path in paths:
        data = load(path)
        fracs = data["v-sweep"]
        for amps in (10e-3, 100e-3, TOP_CURRENT):
            print(" | ".join([
                Path(path).stem,
                show(amps, digits=2),
                show(at(fracs, data["v(vdd)"], amps)),
                show(at(fracs, [-v for v in data["v(base)"]], amps)),
                show(at(fracs, [-i for i in data["i(Vsub)"]], amps), 1e3, 1),
                show(at(fracs, [-i for i in data["i(Vemit)"]], amps), 1e3, 1),
            ]))


if __name__ == "__main__":
    modes = {"snapback": snapback, "rail": rail, "zap": zap}
    modes[sys.argv[1]](sys.argv[2:])

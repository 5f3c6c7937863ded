"""Runs the rail-clamp benches on a netlist at the corners of the limits file, with the header signoff would add."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from duneclamp import kit, ngspice
from duneclamp.corners import CornerError, model_lines, read_limits

BENCHES = ("tlp_low", "tlp_high", "tlp_neg", "trigger_clamp", "powerup")
LIMITS = "signoff/dune_clamp.limits.toml"


class RunError(Exception):
    pass


@dataclass
class Result:
    bench: str
    corner: str
    temp: float
    seconds: float
    figures: str


def deck_text(deck, netlist, corner, temp, vdd):
    """The deck with models, temperature, vdd and the cell put in after its title line."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise RunError(f"{deck}: empty deck")
    header = model_lines(corner)
    header += [f".temp {temp:g}", f".param vdd={vdd:g}", f".include {Path(netlist).resolve()}"]
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def run_one(bench, netlist, corner, temp, vdd, folder, root=".", deck=None):
    """Runs a bench's deck (or another deck read by the same post script) and returns its figures."""
    root = Path(root).resolve()
    folder = Path(folder).resolve()
    deck = Path(deck) if deck else root / "benches" / f"{bench}.sp"
    try:
        text = deck_text(deck, netlist, corner, temp, vdd)
    except (OSError, kit.KitError) as error:
        raise RunError(f"{bench} at {corner.name}: cannot write the deck of {folder} ({error})") from None
    try:
        run = ngspice.run(folder, text, temp=temp)
    except ngspice.NgspiceError as error:
        raise RunError(f"{bench} at {corner.name}: {error}") from None

    post = subprocess.run([sys.executable, str(root / "benches" / f"{bench}.py")], cwd=root,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    if post.returncode:
        raise RunError(f"{bench} at {corner.name}: {post.stderr.strip() or 'the post script failed'}")
    return Result(bench, corner.name, temp, run.seconds, post.stdout.strip())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m duneclamp.benchrun", description=__doc__)
    parser.add_argument("netlist", help="netlist holding .subckt rs4_trig")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--temp", type=float, help="in place of each corner's temperature")
    parser.add_argument("--vdd", type=float, help="in place of each corner's vdd")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("-o", "--output", default="build/benches")
    args = parser.parse_args(argv)

    try:
        known = {corner.name: corner for corner in read_limits(LIMITS)}
    except CornerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    benches = args.benches.split(",")
    corners = args.corners.split(",")
    unknown = [name for name in benches if name not in BENCHES] + [name for name in corners if name not in known]
    if unknown:
        print(f"error: unknown bench or corner {' '.join(unknown)}", file=sys.stderr)
        return 1

    tasks = []
    for name in corners:
        corner = known[name]
        temp = corner.temp if args.temp is None else args.temp
        vdd = corner.vdd if args.vdd is None else args.vdd
        for bench in benches:
            folder = Path(args.output) / f"{name}_t{temp:g}_v{vdd:g}" / bench
            tasks.append((bench, args.netlist, corner, temp, vdd, folder))

    failed = 0
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(run_one, *task) for task in tasks]
        for future in futures:
            try:
                result = future.result()
            except RunError as error:
                print(f"error: {error}", file=sys.stderr)
                failed += 1
                continue
            print(f"# {result.bench} {result.corner} {result.temp:g} C: {result.seconds:.1f} s")
            print(result.figures, flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

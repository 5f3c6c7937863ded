"""Runs the rail-clamp benches on a netlist at the corners of the limits file, with the header signoff would add."""

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from duneclamp import files, kit, pincap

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
    header = pincap.model_lines(corner)
    header += [f".temp {temp:g}", f".param vdd={vdd:g}", f".include {Path(netlist).resolve()}"]
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def prepare(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    files.write_text(folder / "deck.sp", text)
    init = (kit.kit_root() / "libs.tech/ngspice/.spiceinit").read_text()
    files.write_text(folder / ".spiceinit", init + "\nset num_threads=1\n")


def run_one(bench, netlist, corner, temp, vdd, folder, root=".", deck=None):
    """Runs a bench's deck (or another deck read by the same post script) and returns its figures."""
    root = Path(root).resolve()
    folder = Path(folder).resolve()
    deck = Path(deck) if deck else root / "benches" / f"{bench}.sp"
    try:
        prepare(folder, deck_text(deck, netlist, corner, temp, vdd))
    except (OSError, files.WriteError, kit.KitError, pincap.PinCapError) as error:
        raise RunError(f"{bench} at {corner.name}: cannot prepare {folder} ({error})") from None

    # The kit's .spiceinit finds its models through PDK_ROOT and PDK, and the
    # shell may name another kit, so both are set here.
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment |= {"PDK_ROOT": str(kit.kit_root().parent), "PDK": kit.KIT, "OMP_NUM_THREADS": "1"}
    started = time.monotonic()
    with (folder / "ngspice.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    text = (folder / "ngspice.log").read_text(errors="replace")
    said = pincap.ERRORS.search(text)
    if result.returncode or said:
        line = text[said.start():].splitlines()[0].strip() if said else f"exit status {result.returncode}"
        raise RunError(f"{bench} at {corner.name}: ngspice failed in {folder}: {line}")

    post = subprocess.run([sys.executable, str(root / "benches" / f"{bench}.py")], cwd=root,
                          env=environment | {"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    if post.returncode:
        raise RunError(f"{bench} at {corner.name}: {post.stderr.strip() or 'the post script failed'}")
    return Result(bench, corner.name, temp, seconds, post.stdout.strip())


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
        known = {corner.name: corner for corner in pincap.read_corners(pincap.read_config(LIMITS))}
    except (pincap.PinCapError, kit.KitError) as error:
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

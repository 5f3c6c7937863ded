"""Time per point of duneclamp.sweep against bare ngspice runs of the decks that it wrote."""

import argparse
import shutil
import subprocess
import sys
import time
from pathlib import Path

from duneclamp import ngspice, sweep

REPOSITORY = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


def bare_run(deck_folder, folder):
    """Seconds of one `ngspice -b` of a sweep point's deck in a folder of its own."""
    deck = deck_folder / "deck.sp"
    if not deck.is_file():
        raise BenchError(f"{deck_folder}: no deck.sp")
    started = time.monotonic()
    try:
        ngspice.run(folder, deck.read_text(), output=sweep.OUTPUT)
    except ngspice.NgspiceError as error:
        raise BenchError(f"{folder}: the bare ngspice run failed ({error})") from None
    return time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m duneclamp.sweepbench", description=__doc__)
    parser.add_argument("cell", nargs="?", default="rs4")
    parser.add_argument("--r", default="2k:10M")
    parser.add_argument("--points", type=int, default=13)
    parser.add_argument("--temp", default="125")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("-o", "--output", default="build/sweepbench")
    args = parser.parse_args(argv)

    output = Path(args.output)
    if output.exists():
        shutil.rmtree(output)

    # SWEEP, ONE RUN AT A TIME
    command = [sys.executable, "-m", "duneclamp.sweep", args.cell, "--r", args.r, "--points", str(args.points),
               "--temp", args.temp, "--corner", args.corner, "--jobs", "1", "-o", str(output / "sweep")]
    started = time.monotonic()
    result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)
    sweep_seconds = time.monotonic() - started
    if result.returncode:
        print(result.stdout + result.stderr, file=sys.stderr)
        print("error: the sweep failed", file=sys.stderr)
        return 1

    # THE SAME DECKS, BARE
    points = sorted(folder for folder in (output / "sweep" / args.cell).iterdir()
                    if folder.is_dir() and (folder / "deck.sp").is_file())
    if not points:
        print(f"error: {output / 'sweep' / args.cell}: no deck of a point", file=sys.stderr)
        return 1
    try:
        bare_seconds = sum(bare_run(folder, output / "bare" / folder.name) for folder in points)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    per_point = sweep_seconds / len(points)
    per_bare = bare_seconds / len(points)
    print(f"command: {' '.join(['python', '-m', 'duneclamp.sweepbench', *sys.argv[1:]])}")
    print(f"points: {len(points)}")
    print(f"sweep_s_per_point: {per_point:.3f}")
    print(f"bare_s_per_point: {per_bare:.3f}")
    print(f"ratio: {per_point / per_bare:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Runs benches/npn_op.sp at each HBT corner, one ngspice run after the other, into FOLDER/hbt_CORNER."""

import argparse
import sys
import time
from pathlib import Path

from duneclamp import kit, ngspice, pincap
from duneclamp.corners import Corner, model_lines

REPOSITORY = Path(__file__).resolve().parent.parent
DECK = REPOSITORY / "benches/npn_op.sp"
CORNERS = ("typ", "bcs", "wcs")
LISTING = "npn_op_list.txt"


def deck_text(hbt, deck=DECK):
    """The deck with the kit's corner libraries put in after its title line."""
    try:
        lines = Path(deck).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise pincap.PinCapError(f"{deck}: unreadable deck ({error})") from None
    if not lines:
        raise pincap.PinCapError(f"{deck}: empty deck")
    # The deck sets its own temperatures and has no supply, so the corner has neither.
    corner = Corner(f"hbt_{hbt}", hbt=hbt)
    return "\n".join([lines[0], *model_lines(corner), *lines[1:]]) + "\n"


def run(hbt, folder, deck=DECK):
    """Runs the deck at one HBT corner in folder, whose files of an earlier run the runner clears."""
    text = deck_text(hbt, deck)
    try:
        ngspice.run(folder, text, output=LISTING)
    except ngspice.NgspiceError as error:
        raise pincap.PinCapError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m duneclamp.npnop", description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-o", "--output", default="build/npn_op", help="folder of the runs")
    args = parser.parse_args(argv)

    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        print(f"error: unknown corner {' '.join(unknown)}", file=sys.stderr)
        return 1
    for hbt in corners:
        folder = Path(args.output) / f"hbt_{hbt}"
        started = time.monotonic()
        try:
            run(hbt, folder)
        except (pincap.PinCapError, kit.KitError) as error:
            print(f"error: hbt_{hbt}: {error}", file=sys.stderr)
            return 1
        print(f"hbt_{hbt}: {time.monotonic() - started:.1f} s in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

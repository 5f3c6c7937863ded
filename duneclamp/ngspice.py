"""One ngspice batch run of a deck in a folder of its own, with the kit's .spiceinit and one thread."""

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from duneclamp import files, kit

SPICEINIT = "libs.tech/ngspice/.spiceinit"
LOG = "ngspice.log"

# A singular matrix that gmin stepping mends is only a warning, so it is not listed.
ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|is not a valid .* line, ignored|^\s*undefined parameter|"
                    r"unable to open|could not find a valid modelname|unknown (subckt|model)|"
                    r"too (few|many) parameters for subcircuit", re.I | re.M)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
TAIL = 5


class NgspiceError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    log: str                # stdout, then stderr
    output: str | None      # the text of the file the deck writes, when one was named
    seconds: float


def prepare(folder, deck, name, spiceinit, extra):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file() or stale.is_symlink():
            stale.unlink()
    files.write_text(folder / name, deck)
    for file_name, text in extra.items():
        files.write_text(folder / file_name, text)

    # The thread count is also set in the copy of .spiceinit, so that a deck
    # without its own "set num_threads" still runs on one core.
    files.write_text(folder / ".spiceinit", spiceinit.read_text() + "\nset num_threads=1\n")


def check_temperature(log, temp):
    """Every analysis must have run at temp, printed to six places as ngspice prints it."""
    found = TEMPERATURE.findall(log)
    if not found or any(text != f"{float(temp):.6f}" for text in found):
        raise NgspiceError(f"ngspice ran at TEMP {' '.join(sorted(set(found))) or 'none'}, not {temp:g}")


def run(folder, deck, name="deck.sp", output=None, temp=None, extra=None, pdk_root=None):
    """Runs deck as folder/name with `ngspice -b`, beside the files of extra ({name: text}), in a folder cleared
    of every earlier file. With temp, every analysis must have run at temp."""
    folder = Path(folder)
    try:
        root = kit.kit_root(pdk_root).resolve()
    except kit.KitError as error:
        raise NgspiceError(str(error)) from None
    spiceinit = root / SPICEINIT
    if not spiceinit.is_file():
        raise NgspiceError(f"{spiceinit}: kit .spiceinit missing")
    program = shutil.which("ngspice")
    if program is None:
        raise NgspiceError("ngspice not found on PATH")
    try:
        prepare(folder, deck, name, spiceinit, extra or {})
    except (OSError, files.WriteError) as error:
        raise NgspiceError(f"{folder}: cannot prepare the run ({error})") from None

    # The kit's .spiceinit finds its models and OSDI files through PDK_ROOT and
    # PDK, and the shell may name another kit, so both are set here.
    # SPICE_USERINIT_DIR would make ngspice read another .spiceinit.
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment |= {"PDK_ROOT": str(root.parent), "PDK": kit.KIT, "OMP_NUM_THREADS": "1"}

    # stdout and stderr are read apart, because ngspice buffers its stdout to
    # a file and a shared log would cut its lines at the buffer's edge.
    started = time.monotonic()
    result = subprocess.run([program, "-b", name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, errors="replace")
    seconds = time.monotonic() - started
    log = result.stdout + ("" if result.stdout.endswith("\n") or not result.stdout else "\n") + result.stderr
    try:
        files.write_text(folder / LOG, log)
    except files.WriteError as error:
        raise NgspiceError(str(error)) from None

    said = ERRORS.search(log)
    if said:
        start = log.rfind("\n", 0, said.end() - 1) + 1
        raise NgspiceError(f"{folder}: ngspice failed: {log[start:].splitlines()[0].strip()}")
    if result.returncode:
        tail = " | ".join(line.strip() for line in log.splitlines()[-TAIL:] if line.strip())
        raise NgspiceError(f"{folder}: ngspice failed: exit status {result.returncode} ({tail or 'no output'})")
    if temp is not None:
        try:
            check_temperature(log, temp)
        except NgspiceError as error:
            raise NgspiceError(f"{folder}: {error}") from None

    text = None
    if output is not None:
        try:
            text = (folder / output).read_text()
        except FileNotFoundError:
            raise NgspiceError(f"{folder}: ngspice wrote no {output}") from None
        except (OSError, UnicodeDecodeError) as error:
            raise NgspiceError(f"{folder}: unreadable {output} ({error})") from None
    return Run(log, text, seconds)

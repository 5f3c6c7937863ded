import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# A Python other than 3.11 fails the Makefile's version probe, so the stub only
# has to answer --version and fail everything else.
STUB = """#!/bin/sh
if [ "$1" = "--version" ]; then echo "Python 3.13.5"; exit 0; fi
exit 1
"""


def folder(tmp_path, python3=None, python311=None):
    """A PATH of its own: make, echo, and the two Python names as asked."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ("make", "echo"):
        (bin_dir / tool).symlink_to(shutil.which(tool))
    for name, kind in (("python3", python3), ("python3.11", python311)):
        if kind == "stub":
            (bin_dir / name).write_text(STUB)
            (bin_dir / name).chmod(0o755)
        elif kind == "real":
            (bin_dir / name).symlink_to(sys.executable)
    return bin_dir


def choose(bin_dir, *arguments):
    environment = {key: value for key, value in os.environ.items() if key not in ("PYTHON3", "MAKEFLAGS")}
    environment["PATH"] = str(bin_dir)
    return subprocess.run([str(bin_dir / "make"), "-s", "--no-print-directory", "-C", str(ROOT), "python", *arguments],
                          env=environment, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("python3, python311, chosen", [
    ("stub", "real", "python3.11"),
    ("real", None, "python3"),
    ("real", "real", "python3.11"),
])
def test_python_311_is_chosen(tmp_path, python3, python311, chosen):
    bin_dir = folder(tmp_path, python3, python311)
    result = choose(bin_dir)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == str(bin_dir / chosen)


def test_python_313_alone_is_refused(tmp_path):
    bin_dir = folder(tmp_path, "stub", None)
    result = choose(bin_dir)
    assert result.returncode != 0
    assert f"{bin_dir / 'python3'} is not Python 3.11" in result.stderr


def test_no_python_at_all_is_refused(tmp_path):
    result = choose(folder(tmp_path))
    assert result.returncode != 0
    assert "is not Python 3.11" in result.stderr


def test_given_python_is_probed(tmp_path):
    bin_dir = folder(tmp_path, "real", "real")
    stub = tmp_path / "python3.13"
    stub.write_text(STUB)
    stub.chmod(0o755)
    result = choose(bin_dir, f"PYTHON3={stub}")
    assert result.returncode != 0
    assert f"{stub} is not Python 3.11" in result.stderr

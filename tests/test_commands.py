"""The sweep and the model as a user types them, on the table that make cells writes."""

import csv
import subprocess
import sys
from pathlib import Path

import pytest

from duneclamp import model, sweep

TABLE = Path("build/npn_op.csv")


def command(*arguments):
    return subprocess.run([sys.executable, "-m", *arguments], capture_output=True, text=True)


@pytest.fixture(scope="module")
def curves():
    assert TABLE.is_file(), f"{TABLE} is missing; make cells writes it"
    return model.read_table(TABLE)


def test_sweep_as_typed(tmp_path):
    result = command("duneclamp.sweep", "rs4", "--r", "2k:40k", "--temp", "75,125", "--corner", "typ,slow",
                     "-o", str(tmp_path))
    assert result.returncode == 0, result.stderr
    rows = list(csv.DictReader((tmp_path / "rs4.csv").open()))
    assert len(rows) == 36
    assert {row["state"] for row in rows} == {sweep.LEAK}
    assert [row["corner"] for row in rows[::9]] == ["typ", "typ", "slow", "slow"]
    assert (tmp_path / "rs4.png").stat().st_size > 0


def test_model_as_typed(curves, tmp_path):
    result = command("duneclamp.model", "mr4", "--beta-from", str(TABLE), "-o", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "mr4.csv").is_file() and (tmp_path / "mr4.png").is_file()


# The default range at every corner and temperature of the table, with no
# point refused; ngspice is not run here
@pytest.mark.parametrize("cell", model.CELLS)
@pytest.mark.parametrize("hbt", ["typ", "wcs", "bcs"])
@pytest.mark.parametrize("temp", [25.0, 75.0, 125.0])
def test_default_range_every_corner(curves, cell, hbt, temp):
    curve = model.pick_curve(curves, temp, hbt, str(TABLE))
    for ohms in sweep.log_points(*sweep.parse_range("2k:10M"), 9):
        found = model.leakage(cell, curve, ohms, model.VDD)
        assert all(curve.holds(current) for current in found.lookup)

import subprocess
import sys
from pathlib import Path

import pytest

from duneclamp import sweep

REPOSITORY = Path(__file__).resolve().parent.parent

# None in sys.modules makes every import of matplotlib fail, as in a Python
# that lacks it, whatever this machine holds.
WITHOUT_MATPLOTLIB = """
import runpy, sys
sys.modules["matplotlib"] = None
sys.argv = sys.argv[1:]
runpy.run_module(sys.argv[0], run_name="__main__", alter_sys=True)
"""


def without_matplotlib(module, *arguments, folder=REPOSITORY):
    return subprocess.run([sys.executable, "-c", WITHOUT_MATPLOTLIB, module, *arguments], cwd=folder,
                          capture_output=True, text=True)


@pytest.mark.parametrize("module, arguments", [
    ("duneclamp.sweep", ["rs4", "--r", "2k:40k", "--temp", "75,125", "--corner", "typ,slow"]),
    ("duneclamp.model", ["mr4", "--beta-from", "build/npn_op.csv"]),
    ("duneclamp.model", ["rs4"]),
])
def test_stops_before_any_run(tmp_path, module, arguments):
    output = tmp_path / "output"
    result = without_matplotlib(module, *arguments, "-o", str(output))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == (f"error: {sys.executable} has no matplotlib, which python -m {module} needs; "
                             f"run make cells, then activate the project's venv with . .venv/bin/activate\n")
    assert not output.exists()


def test_fix_named_from_elsewhere(tmp_path):
    result = subprocess.run([sys.executable, "-c", WITHOUT_MATPLOTLIB, "duneclamp.sweep", "rs4", "--r", "2k:40k"],
                            cwd=tmp_path, env={"PYTHONPATH": str(REPOSITORY)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.splitlines() == [
        f"error: {sys.executable} has no matplotlib, which python -m duneclamp.sweep needs; "
        f"run make -C {REPOSITORY} cells, then activate the project's venv with . {REPOSITORY}/.venv/bin/activate"]
    assert list(tmp_path.iterdir()) == []


def test_plotting_here():
    assert sweep.plotting("python -m duneclamp.sweep").__name__ == "matplotlib.pyplot"

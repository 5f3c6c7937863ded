import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOAD = "from duneclamp import kit; kit.pcell_library(); print('loaded')"


def load_with_tmpdir(folder):
    environment = dict(os.environ, TMPDIR=str(folder), PDK="ihp-sg13g2", PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-c", LOAD], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


# The kit's loader writes NAME_pre.py into the temporary folder and deletes it
# again. A folder squatting on that name stands in for a second build that
# holds or has just deleted the same file.
def test_pcell_load_keeps_out_of_the_shared_tmpdir(tmp_path):
    (tmp_path / "NoFillerStack_code_pre.py").mkdir()
    result = load_with_tmpdir(tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    assert result.stdout.strip().endswith("loaded")
    assert sorted(entry.name for entry in tmp_path.iterdir()) == ["NoFillerStack_code_pre.py"]


# The same squatter stops the kit's loader when it is imported plainly, so the
# test above would catch a loader that went back to the shared folder.
def test_squatted_name_breaks_a_plain_load(tmp_path):
    (tmp_path / "NoFillerStack_code_pre.py").mkdir()
    script = (
        "import sys; from duneclamp import kit; root = kit.kit_root() / 'libs.tech/klayout/python'; "
        "sys.path[:0] = [str(root), str(root / 'pycell4klayout-api/source/python')]; "
        "import klayout.db; import sg13g2_pycell_lib"
    )
    environment = dict(os.environ, TMPDIR=str(tmp_path), PDK="ihp-sg13g2", PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0

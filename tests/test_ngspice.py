import os
import shutil
from pathlib import Path

import pytest

from duneclamp import kit, ngspice
from duneclamp.ngspice import NgspiceError

DIVIDER = """* divider at one operating point
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.temp {temp}
.control
op
print v(out) > divider.txt
.endc
.end
"""


def fake_ngspice(tmp_path, monkeypatch, script):
    """An ngspice on PATH that runs script in place of the simulator."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# REAL RUNS

def test_divider(tmp_path):
    run = ngspice.run(tmp_path / "run", DIVIDER.format(temp=125), output="divider.txt", temp=125)
    assert float(run.output.split("=")[1]) == pytest.approx(0.75)
    assert (tmp_path / "run" / ngspice.LOG).read_text() == run.log
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


@pytest.mark.parametrize("asked", [25.000001, 24.999999, -25])
def test_temperature_just_off(tmp_path, asked):
    with pytest.raises(NgspiceError, match=f"ran at TEMP 25.000000, not {asked:g}"):
        ngspice.run(tmp_path, DIVIDER.format(temp=25), output="divider.txt", temp=asked)


def test_error_line(tmp_path):
    deck = DIVIDER.format(temp=25).replace("r2 out 0 3k", "x2 out 0 missing_cell")
    with pytest.raises(NgspiceError, match="ngspice failed: .*unknown subckt"):
        ngspice.run(tmp_path, deck, output="divider.txt")


def test_stale_output_is_removed(tmp_path):
    (tmp_path / "divider.txt").write_text("v(out) = 0.75\n")
    deck = DIVIDER.format(temp=25).replace("print v(out) > divider.txt", "print v(out)")
    with pytest.raises(NgspiceError, match="ngspice wrote no divider.txt"):
        ngspice.run(tmp_path, deck, output="divider.txt")


# SET-UP

def test_no_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(NgspiceError, match="ngspice not found on PATH"):
        ngspice.run(tmp_path, DIVIDER.format(temp=25))


def test_wrong_kit(tmp_path):
    (tmp_path / "nokit").mkdir()
    with pytest.raises(NgspiceError, match="only ihp-sg13g2 is supported"):
        ngspice.run(tmp_path / "run", DIVIDER.format(temp=25), pdk_root=tmp_path / "nokit")


def test_spiceinit_missing(tmp_path):
    (tmp_path / "pdk" / kit.KIT).mkdir(parents=True)
    with pytest.raises(NgspiceError, match="kit .spiceinit missing"):
        ngspice.run(tmp_path / "run", DIVIDER.format(temp=25), pdk_root=tmp_path / "pdk")


# LAUNCH

def test_environment_and_input(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "PDK=$PDK PDK_ROOT=$PDK_ROOT OMP=$OMP_NUM_THREADS '
                                        'INIT=${SPICE_USERINIT_DIR-unset} ARGS=$*"\necho "stdin=$(cat)"\n')
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    run = ngspice.run(tmp_path / "run", "* deck\n.end\n", name="leak.sp")
    root = kit.kit_root().resolve()
    assert run.log.splitlines() == [f"PDK=ihp-sg13g2 PDK_ROOT={root.parent} OMP=1 INIT=unset ARGS=-b leak.sp",
                                    "stdin="]


def test_non_zero_exit(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo one\necho two\nexit 3\n")
    with pytest.raises(NgspiceError, match=r"exit status 3 \(one \| two\)"):
        ngspice.run(tmp_path / "run", "* deck\n.end\n")


def test_error_line_with_exit_zero(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: unknown subckt: x1 a b missing'\n")
    with pytest.raises(NgspiceError, match="ngspice failed: Error: unknown subckt"):
        ngspice.run(tmp_path / "run", "* deck\n.end\n")


def test_no_analysis_with_a_temperature(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Circuit: * deck'\n")
    with pytest.raises(NgspiceError, match="ran at TEMP none, not 25"):
        ngspice.run(tmp_path / "run", "* deck\n.end\n", temp=25)


def test_stdout_before_stderr(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo first >&2\nprintf 'second'\n")
    assert ngspice.run(tmp_path / "run", "* deck\n.end\n").log == "second\nfirst\n"


def test_folder_cleared(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "ls -A\n")
    folder = tmp_path / "run"
    (folder / "kept").mkdir(parents=True)
    (folder / "old.txt").write_text("old\n")
    run = ngspice.run(folder, "* deck\n.end\n", extra={"wrapper.sp": "* wrapper\n"})
    assert sorted(run.log.split()) == [".spiceinit", "deck.sp", "kept", "wrapper.sp"]
    assert not (folder / "old.txt").exists()


def test_kit_copy_is_read(tmp_path):
    copy = tmp_path / "pdk" / kit.KIT
    (copy / "libs.tech/ngspice").mkdir(parents=True)
    shutil.copy(kit.kit_root() / ngspice.SPICEINIT, copy / ngspice.SPICEINIT)
    (copy / ngspice.SPICEINIT).write_text((copy / ngspice.SPICEINIT).read_text().replace("osdi", "* osdi")
                                          + "\necho copied kit\n")
    run = ngspice.run(tmp_path / "run", DIVIDER.format(temp=25), output="divider.txt", pdk_root=tmp_path / "pdk")
    assert "copied kit" in run.log.splitlines()
    assert Path(tmp_path / "run" / ".spiceinit").read_text().startswith("*")

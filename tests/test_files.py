import os
import stat

import klayout.db as db
import matplotlib
import pytest

from duneclamp import files

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


@pytest.fixture
def umask(request):
    saved = os.umask(request.param)
    yield request.param
    os.umask(saved)


def mode(path):
    return stat.S_IMODE(os.stat(path).st_mode)


def leftovers(folder, *names):
    return sorted(path.name for path in folder.iterdir() if path.name not in names)


# MODE OF WRITTEN FILES

EXPECTED = [(0o022, 0o644), (0o077, 0o600), (0o002, 0o664)]
NAMES = ["umask022", "umask077", "umask002"]


@pytest.mark.parametrize("umask, expected", EXPECTED, indirect=["umask"], ids=NAMES)
def test_write_text_mode(umask, expected, tmp_path):
    target = tmp_path / "cells" / "template.json"
    files.write_text(target, "{}\n")
    assert target.read_text() == "{}\n"
    assert mode(target) == expected
    assert leftovers(target.parent, "template.json") == []


@pytest.mark.parametrize("umask, expected", EXPECTED, indirect=["umask"], ids=NAMES)
def test_klayout_through_replacing(umask, expected, tmp_path):
    layout = db.Layout()
    top = layout.create_cell("one")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    target = tmp_path / "one.gds"
    with files.replacing(target) as temporary:
        layout.write(temporary)
    assert mode(target) == expected
    assert files.read_gds(target).cell("one") is not None
    assert leftovers(tmp_path, "one.gds") == []


@pytest.mark.parametrize("umask, expected", EXPECTED, indirect=["umask"], ids=NAMES)
def test_matplotlib_through_replacing(umask, expected, tmp_path):
    figure, axes = plt.subplots()
    axes.plot([0, 1], [0, 1])
    target = tmp_path / "sweep.png"
    with files.replacing(target) as temporary:
        figure.savefig(temporary, format="png")
    plt.close(figure)
    assert mode(target) == expected
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert leftovers(tmp_path, "sweep.png") == []


# A view left at 0600 by an earlier build takes the umask's mode when it is
# written again, because the target is replaced and not rewritten in place.
@pytest.mark.parametrize("umask", [0o022], indirect=True)
def test_old_private_file_is_replaced(umask, tmp_path):
    target = tmp_path / "rs4.lef"
    target.write_text("old\n")
    target.chmod(0o600)
    files.write_text(target, "new\n")
    assert (target.read_text(), mode(target)) == ("new\n", 0o644)


# TEMPORARY NAMES

def test_taken_temporary_name_is_skipped(tmp_path, monkeypatch):
    names = iter(["0000aaaa", "0000aaaa", "1111bbbb"])
    monkeypatch.setattr(files.secrets, "token_hex", lambda size: next(names))
    target = tmp_path / "rs4.v"
    taken = tmp_path / ".rs4.v.0000aaaa.tmp.v"
    files.write_text(tmp_path / "rs4.v", "first\n")
    assert not taken.exists()
    taken.write_text("someone else's\n")
    files.write_text(target, "second\n")
    assert target.read_text() == "second\n"
    assert taken.read_text() == "someone else's\n"
    assert leftovers(tmp_path, "rs4.v") == [taken.name]


def test_no_free_temporary_name(tmp_path, monkeypatch):
    monkeypatch.setattr(files.secrets, "token_hex", lambda size: "0000aaaa")
    (tmp_path / ".rs4.v.0000aaaa.tmp.v").write_text("")
    target = tmp_path / "rs4.v"
    with pytest.raises(files.WriteError, match=f"{target}: cannot write \\(no free temporary name\\)"):
        files.write_text(target, "text\n")
    assert not target.exists()


def test_parent_is_a_file(tmp_path):
    (tmp_path / "layout").write_text("")
    target = tmp_path / "layout" / "rs4.txt"
    with pytest.raises(files.WriteError, match=f"{target}: cannot write"):
        files.write_text(target, "text\n")

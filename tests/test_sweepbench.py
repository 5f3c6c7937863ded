import pytest

from duneclamp import sweepbench


def test_point_without_a_deck_fails(tmp_path):
    (tmp_path / "point").mkdir()
    with pytest.raises(sweepbench.BenchError, match="no deck.sp"):
        sweepbench.bare_run(tmp_path / "point", tmp_path / "bare")


def test_failing_deck_fails(tmp_path):
    point = tmp_path / "point"
    point.mkdir()
    (point / "deck.sp").write_text("* broken deck\nxdut a b nosuchcell\n.op\n.end\n")
    (point / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(sweepbench.BenchError, match="bare ngspice run failed"):
        sweepbench.bare_run(point, tmp_path / "bare")


def test_good_deck_gives_seconds(tmp_path):
    point = tmp_path / "point"
    point.mkdir()
    (point / "deck.sp").write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end\n")
    (point / ".spiceinit").write_text("set num_threads=1\n")
    seconds = sweepbench.bare_run(point, tmp_path / "bare")
    assert 0 < seconds < 60
    assert (tmp_path / "bare" / "ngspice.log").is_file()

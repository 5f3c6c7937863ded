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
    with pytest.raises(sweepbench.BenchError, match="bare ngspice run failed"):
        sweepbench.bare_run(point, tmp_path / "bare")


def test_good_deck_gives_seconds(tmp_path):
    point = tmp_path / "point"
    point.mkdir()
    (point / "deck.sp").write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\n"
                                   "print v(b) > leak.txt\n.endc\n.end\n")
    seconds = sweepbench.bare_run(point, tmp_path / "bare")
    assert 0 < seconds < 60
    assert (tmp_path / "bare" / "leak.txt").read_text().split()[-1] == "5.000000e-01"

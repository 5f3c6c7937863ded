from decimal import Decimal
from pathlib import Path

import pytest

from duneclamp import kit
from duneclamp.lef import LefError, macro_size

KIT_LEF = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"


def lef(tmp_path, text):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    return path


def test_committed_views():
    assert macro_size("lef/rs4.lef") == (Decimal("80.000"), Decimal("180.000"))
    assert macro_size("lef/rs4_trig.lef", "rs4_trig") == (Decimal("960.000"), Decimal("180.000"))


def test_kit_macro():
    assert macro_size(kit.kit_root() / KIT_LEF, "sg13g2_IOPadVdd") == (Decimal("80.000"), Decimal("180.000"))


def test_kit_library_needs_a_name():
    with pytest.raises(LefError, match=r"sg13g2_io.lef: \d+ macros \(.*sg13g2_IOPadVdd.*\), expected one"):
        macro_size(kit.kit_root() / KIT_LEF)


def test_macro_absent():
    with pytest.raises(LefError, match="rs4.lef: no MACRO mr4"):
        macro_size("lef/rs4.lef", "mr4")


def test_size_on_two_lines(tmp_path):
    path = lef(tmp_path, "MACRO a\n  SIZE 10.5\n    BY 20 ;\nEND a\n")
    assert macro_size(path) == (Decimal("10.5"), Decimal("20"))


def test_size_in_a_comment_is_not_read(tmp_path):
    path = lef(tmp_path, "MACRO a\n  # SIZE 1 BY 1 ;\n  SIZE 10 BY 20 ;\nEND a\n")
    assert macro_size(path) == (Decimal("10"), Decimal("20"))


@pytest.mark.parametrize("text, fragment", [
    ("MACRO a\n  CLASS BLOCK ;\nEND a\n", "MACRO a has no SIZE"),
    ("MACRO a\n  SIZE 10 20 ;\nEND a\n", "SIZE must read 'SIZE width BY height'"),
    ("MACRO a\n  SIZE 1O BY 20 ;\nEND a\n", "non-number '1O'"),
    ("MACRO a\n  SIZE 0 BY 20 ;\nEND a\n", "is not a positive size"),
    ("MACRO a\n  SIZE 10 BY 20\nEND a\n", "SIZE statement has no closing ';'"),
    ("MACRO a\n  SIZE 10 BY 20 ;\n", "file ends inside MACRO a"),
    ("MACRO a\n  SIZE 10 BY 20 ;\n  SIZE 10 BY 20 ;\nEND a\n", "cell.lef:3: SIZE given again in MACRO a"),
    ("", "0 macros (none), expected one"),
    ("MACRO a\nEND a\nMACRO b\nEND b\n", "2 macros (a b), expected one"),
])
def test_bad_size(tmp_path, text, fragment):
    with pytest.raises(LefError) as caught:
        macro_size(lef(tmp_path, text))
    assert fragment in str(caught.value)


def test_missing_file(tmp_path):
    with pytest.raises(LefError, match="no such LEF file"):
        macro_size(tmp_path / "absent.lef")


def test_smallest_positive_size(tmp_path):
    assert macro_size(lef(tmp_path, "MACRO a\n  SIZE 0.005 BY 0.005 ;\nEND a\n")) == (Decimal("0.005"),) * 2


def test_readers_agree():
    from duneclamp import datasheet
    from duneclamp.views import liberty
    assert datasheet.read_size(Path("lef/mr4.lef")) == macro_size("lef/mr4.lef")
    assert liberty.lef_size("lef/mr4.lef", "mr4") == tuple(float(value) for value in macro_size("lef/mr4.lef"))

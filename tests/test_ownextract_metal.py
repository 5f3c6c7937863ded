import re
from pathlib import Path

import pytest

from duneclamp import metal, ownextract, stick

CASES = Path("tests/cases/metal")


@pytest.fixture(scope="module")
def rs4_network(tmp_path_factory):
    path = tmp_path_factory.mktemp("metal") / "rs4.sp"
    metal.write(stick.builder("cells/rs4.stick").network, path, "high", where="cells/rs4.stick")
    return path


def join(magic, network, output):
    return ownextract.main(["join", "cells/rs4.stick", "--magic", str(CASES / magic), "--metal", str(network),
                            "-o", str(output)])


def test_devices_behind_the_metal_network(rs4_network, tmp_path, capsys):
    output = tmp_path / "rs4.spice"
    assert join("rs4_magic.spice", rs4_network, output) == 0, capsys.readouterr().err
    lines = output.read_text().splitlines()
    assert "metal network" in lines[0]
    resistors = [line for line in lines if line.startswith("Rm")]
    assert f"({len(resistors)} resistors, 8 devices behind it)" in lines[0]

    # Every device terminal that a strap reaches now sits on a node of the network.
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    assert devices["Xq4"][1:5] == ["col.q4.c", "n3.q4.b", "vss.q4.e", "vss"]
    nodes = {node for line in resistors for node in line.split()[1:3]}
    for words in devices.values():
        assert set(words[1:3]) <= nodes, words
    assert lines[-1] == ".ends rs4"
    assert all(line in lines for line in ("Cw1 col vss 1.32215e-14", "Cw2 iovdd n1 1.6837e-15"))


def test_device_count_differs_from_the_stick_file(rs4_network, tmp_path, capsys):
    output = tmp_path / "rs4.spice"
    assert join("rs4_magic_extra.spice", rs4_network, output) == 1
    error = capsys.readouterr().err
    assert re.search(r"rs4_magic_extra\.spice: 1 drawn npn13g2 on col, n1, vdd and 2 in the extracted netlist",
                     error), error
    assert not output.exists()


def test_with_metal_names_the_count():
    parsed = stick.parse("cells/rs4.stick")
    network = metal.Read({}, [("R1", "vdd", "vdd.q1.b", 1.0)])
    text = (CASES / "rs4_magic.spice").read_text()
    shortened = "\n".join(line for line in text.splitlines() if not line.startswith("Xq3")) + "\n"
    with pytest.raises(ownextract.ExtractError, match="1 drawn npn13g2 on col, n2, n3 and 0 in the extracted"):
        ownextract.with_metal(shortened, "rs4", parsed, network, [], "short.spice")

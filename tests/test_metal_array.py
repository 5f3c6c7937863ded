import os
import re
import shutil
import subprocess

import pytest

from duneclamp import metal, stick


@pytest.fixture(scope="module")
def network(tmp_path_factory):
    path = tmp_path_factory.mktemp("metal") / "rs4_trig.sp"
    metal.write(stick.builder("cells/rs4_trig.stick").network, path, "high", where="cells/rs4_trig.stick")
    return metal.read(path)


@pytest.fixture(scope="module")
def collectors(network):
    nodes = metal.terminal_nodes(network, "Q_*_*.C")
    assert len(nodes) == 228
    return nodes


# COLLECTOR PATH IN NGSPICE
# Node names become n1, n2 and so on and vdd becomes ground, so that no dot in
# a name meets ngspice's expression parser.
def test_collector_path_against_ngspice(network, collectors, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found on PATH"
    mean, worst = metal.path_resistance(network, "vdd", collectors)

    names = {"vdd": "0"}
    for _, a, b, _ in network.resistors:
        for node in (a, b):
            names.setdefault(node, f"n{len(names)}")
    deck = ["rs4_trig collectors to vdd through the metal network"]
    deck += [f"{name} {names[a]} {names[b]} {ohms!r}" for name, a, b, ohms in network.resistors]
    deck += [f"Icollector{index} 0 {names[node]} {1 / len(collectors)!r}"
             for index, node in enumerate(collectors, 1)]
    deck += [".control", "set num_threads=1", "op", "let total = 0"]
    deck += [f"let total = total + v({names[node]})" for node in collectors]
    deck += [f"let mean = total / {len(collectors)}", "print mean", ".endc", ".end"]
    (tmp_path / "collectors.sp").write_text("\n".join(deck) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "collectors.sp"], cwd=tmp_path, env=environment, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    figures = re.findall(r"^mean = (\S+)$", output, re.MULTILINE)
    assert len(figures) == 1, output[-2000:]
    assert float(figures[0]) == pytest.approx(mean, rel=1e-3)
    assert worst > mean


# REDUCTION OF THE ARRAY'S NETWORK
def test_reduce_keeps_the_collector_path(network, collectors):
    keep = set(network.terminals.values()) | set(network.rails)
    reduced = metal.reduce(network.resistors, keep)
    assert len(reduced) < len(network.resistors)
    before = metal.path_resistance(network, "vdd", collectors)
    after = metal.path_resistance(metal.Read(network.terminals, reduced), "vdd", collectors)
    assert after == pytest.approx(before, rel=1e-9)


def test_reduce_leaves_nodes_of_four_links_or_more(network):
    keep = set(network.terminals.values()) | set(network.rails)
    links = {}
    for _, a, b, _ in metal.reduce(network.resistors, keep):
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    inner = {node: len(others) for node, others in links.items() if node not in keep}
    assert inner and min(inner.values()) >= 4


def test_reduce_refuses_a_zero_resistor_of_the_array(network):
    name, a, b, _ = network.resistors[100]
    resistors = network.resistors[:100] + [(name, a, b, 0.0)] + network.resistors[101:]
    with pytest.raises(metal.MetalError, match=f"a resistor of 0 ohm between {re.escape(a)} and {re.escape(b)}"):
        metal.reduce(resistors, set(network.rails))

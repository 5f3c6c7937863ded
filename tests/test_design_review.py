import re
import tomllib
from pathlib import Path

import pytest

CASES = Path("tests/cases/design_review")
COLUMNS = ["ID", "From", "Failing case", "Severity", "Fix, or why none", "Test or run that covers it", "Pending key"]
SEVERITIES = {"high", "medium", "low"}
TABLE = ".. list-table:: Findings"
CLOSED = "none"
KEY = re.compile(r"[\w.*-]+(:[\w.*-]+)+")
LITERAL = re.compile(r"``([^`]+)``")
DOC_SECTION = re.compile(r"(doc/[\w.-]+\.md), \"([^\"]+)\"")
DOC_PAGE = re.compile(r"doc/[\w.-]+\.md")


class ReviewError(Exception):
    pass


# READING

def read_table(text):
    """The rows of the findings table, each a dict by column."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.rstrip() == TABLE]
    if len(starts) != 1:
        raise ReviewError(f"{len(starts)} findings tables, expected one")

    number = starts[0] + 1
    while number < len(lines) and lines[number].startswith("   :"):
        number += 1
    rows = []
    for number in range(number, len(lines)):
        line = lines[number]
        if not line.strip():
            continue
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:].strip())
        elif line.startswith("       ") and rows:
            rows[-1][-1] += " " + line.strip()
        elif line.startswith(" "):
            raise ReviewError(f"line {number + 1} not understood: {line.strip()}")
        else:
            break

    if not rows:
        raise ReviewError("the findings table has no rows")
    if rows[0] != COLUMNS:
        raise ReviewError(f"the header is {rows[0]}, expected {COLUMNS}")
    for row in rows[1:]:
        if len(row) != len(COLUMNS):
            raise ReviewError(f"row {row[0]} has {len(row)} cells, expected {len(COLUMNS)}")
    return [dict(zip(COLUMNS, row)) for row in rows[1:]]


def read_pending(text):
    keys = []
    for line in text.splitlines():
        if line.strip() and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


def headings(path):
    found, fenced = set(), False
    for line in path.read_text().splitlines():
        if line.startswith("```"):
            fenced = not fenced
        elif not fenced and line.startswith("#"):
            found.add(line.lstrip("#").strip())
    return found


# CHECKS

def reference_problems(cover, root, specs, faults):
    """What the cover cell names that the repository does not hold."""
    problems, named = [], 0
    for match in LITERAL.finditer(cover):
        literal, before = match.group(1), cover[:match.start()]
        named += 1
        if before.endswith("spec "):
            if literal not in specs:
                problems.append(f"no spec row {literal}")
        elif before.endswith("[[fault]] "):
            if literal not in faults:
                problems.append(f"no [[fault]] {literal}")
        elif literal.startswith("make "):
            target = literal.split()[1]
            if not re.search(rf"^{re.escape(target)}:", (root / "Makefile").read_text(), re.M):
                problems.append(f"no make target {target}")
        elif literal.startswith("python -m "):
            module = literal.split()[2]
            if not (root / (module.replace(".", "/") + ".py")).is_file():
                problems.append(f"no module {module}")
        elif "/" in literal:
            path, _, function = literal.partition("::")
            if not (root / path).is_file():
                problems.append(f"no file {path}")
            elif function and not re.search(rf"^def {re.escape(function)}\(", (root / path).read_text(), re.M):
                problems.append(f"no {function} in {path}")
        else:
            problems.append(f"reference not understood: {literal}")

    for page in DOC_PAGE.findall(cover):
        if not (root / page).is_file():
            problems.append(f"no page {page}")
    for page, section in DOC_SECTION.findall(cover):
        named += 1
        if (root / page).is_file() and section not in headings(root / page):
            problems.append(f"no section \"{section}\" in {page}")
    return problems, named


def check(review, pending, root=Path(".")):
    """Every way in which the table and signoff/pending disagree, or the table names what is not there."""
    rows = read_table(review.read_text())
    keys = read_pending(pending.read_text())
    limits = tomllib.loads((root / "signoff/dune_clamp.limits.toml").read_text())
    config = tomllib.loads((root / "signoff/dune_clamp.toml").read_text())
    specs = {spec["name"] for spec in limits.get("spec", [])}
    faults = {fault["name"] for fault in config.get("fault", [])}

    problems, seen, named_keys = [], set(), set()
    for row in rows:
        finding = row["ID"]
        if not re.fullmatch(r"F[1-9]\d*", finding):
            problems.append(f"{finding}: ID is not F and a number")
        if finding in seen:
            problems.append(f"{finding}: ID stands twice")
        seen.add(finding)
        if row["Severity"] not in SEVERITIES:
            problems.append(f"{finding}: severity {row['Severity']}")

        found, named = reference_problems(row["Test or run that covers it"], root, specs, faults)
        problems += [f"{finding}: {problem}" for problem in found]
        if row["Pending key"] == CLOSED:
            if not named:
                problems.append(f"{finding}: closed, but names no test or run")
            continue
        for key in (key.strip() for key in row["Pending key"].split(",")):
            if not KEY.fullmatch(key):
                problems.append(f"{finding}: pending key not understood: {key}")
            elif key not in keys:
                problems.append(f"{finding}: {key} is not in signoff/pending")
            named_keys.add(key)

    for key in keys:
        if key.startswith("review:") and key not in named_keys:
            problems.append(f"{key} of signoff/pending is named by no finding")
    return problems


# THE DOCUMENT

def test_design_review_against_pending():
    assert check(Path("doc/design_review.rst"), Path("signoff/pending")) == []


def test_review_keys_name_their_finding():
    rows = read_table(Path("doc/design_review.rst").read_text())
    keys = {row["ID"]: {key.strip() for key in row["Pending key"].split(",")} for row in rows}
    for row in rows:
        for key in keys[row["ID"]]:
            if key.startswith("review:"):
                assert key in keys.get(key.removeprefix("review:"), set()), f"{row['ID']} names {key}"


# CASES

def case(name):
    return CASES / f"{name}.rst"


def test_good_case():
    assert check(case("good"), CASES / "good.pending") == []


@pytest.mark.parametrize("name, problem", [
    ("duplicate_id", "F2: ID stands twice"),
    ("key_missing", "F2: review:F8 is not in signoff/pending"),
])
def test_bad_case(name, problem):
    assert problem in check(case(name), CASES / "good.pending")


def test_row_missing_a_column():
    with pytest.raises(ReviewError, match="row F2 has 6 cells, expected 7"):
        check(case("missing_column"), CASES / "good.pending")


def test_review_row_of_pending_named_nowhere():
    assert check(case("good"), CASES / "extra.pending") == ["review:F7 of signoff/pending is named by no finding"]


@pytest.mark.parametrize("old, new, problem", [
    ("``tests/test_finder.py::test_edge_line``", "``tests/test_nothing.py::test_edge_line``",
     "F1: no file tests/test_nothing.py"),
    ("``tests/test_finder.py::test_edge_line``", "``tests/test_finder.py::test_no_such_test``",
     "F1: no test_no_such_test in tests/test_finder.py"),
    ("spec ``rs4_leak_ua``", "spec ``rs4_leak_na``", "F1: no spec row rs4_leak_na"),
    ("[[fault]] ``rs4_ports_swapped``", "[[fault]] ``rs4_ports_crossed``", "F1: no [[fault]] rs4_ports_crossed"),
    ("``make ring``", "``make rings``", "F1: no make target rings"),
    ("``python -m duneclamp.sweep``", "``python -m duneclamp.sweeps``", "F1: no module duneclamp.sweeps"),
    ("\"Leakage against R\"", "\"Leakage against C\"", "F1: no section \"Leakage against C\" in doc/strings.md"),
    ("doc/strings.md, ", "doc/string.md, ", "F1: no page doc/string.md"),
    ("``make ring``", "``ring``", "F1: reference not understood: ring"),
    ("     - high\n", "     - grave\n", "F1: severity grave"),
    ("   * - F2\n", "   * - 2\n", "2: ID is not F and a number"),
    ("     - review:F2\n", "     - review F2\n", "F2: pending key not understood: review F2"),
])
def test_garbled_row(old, new, problem, tmp_path):
    text = case("good").read_text()
    assert old in text
    (tmp_path / "review.rst").write_text(text.replace(old, new, 1))
    assert problem in check(tmp_path / "review.rst", CASES / "good.pending")


def test_closed_row_must_name_a_run(tmp_path):
    text = case("good").read_text()
    start = text.index("``tests/test_finder.py")
    end = text.index("     - none", start)
    (tmp_path / "review.rst").write_text(text[:start] + "the sweep, once\n" + text[end:])
    assert "F1: closed, but names no test or run" in check(tmp_path / "review.rst", CASES / "good.pending")


@pytest.mark.parametrize("old, new, error", [
    (".. list-table:: Findings", ".. list-table:: Finds", "0 findings tables"),
    ("     - Pending key\n", "", "the header is"),
    ("     - medium\n", "    - medium\n", "line .* not understood: - medium"),
])
def test_garbled_table(old, new, error, tmp_path):
    text = case("good").read_text()
    assert old in text
    (tmp_path / "review.rst").write_text(text.replace(old, new, 1))
    with pytest.raises(ReviewError, match=error):
        check(tmp_path / "review.rst", CASES / "good.pending")


def test_two_tables(tmp_path):
    text = case("good").read_text()
    (tmp_path / "review.rst").write_text(text + "\n" + text)
    with pytest.raises(ReviewError, match="2 findings tables"):
        check(tmp_path / "review.rst", CASES / "good.pending")


def test_missing_pending_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        check(case("good"), tmp_path / "pending")

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = sorted((ROOT / "blocks").glob("*.sp"))
CASES = ROOT / "tests" / "cases"
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
IDEAL_ELEMENTS = "vibefghswlr"


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text.strip())
    return lines


def instances(path):
    return [line for line in logical_lines(path) if not line.startswith(".")]


def parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}


def own_subcircuits():
    names = set()
    for path in BLOCKS:
        for line in logical_lines(path):
            if line.lower().startswith(".subckt"):
                names.add(line.split()[1].lower())
    return names


def test_blocks_exist():
    assert BLOCKS


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.name)
def test_every_mosfet_has_junctions(path):
    for line in instances(path):
        words = line.split()
        model = next((word for word in words if "fet" in word.lower()), None)
        if model is None or not words[0].lower().startswith("x"):
            continue
        given = parameters(line)
        missing = [key for key in JUNCTION_KEYS if key not in given]
        assert not missing, f"{path.name}: {words[0]} lacks {missing}"


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.name)
def test_no_ideal_elements(path):
    for line in instances(path):
        assert line[0].lower() not in IDEAL_ELEMENTS, f"{path.name}: {line}"


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.name)
def test_no_multiplier_on_own_subcircuits(path):
    own = own_subcircuits()
    for line in instances(path):
        words = line.split()
        cell = [word for word in words if "=" not in word][-1].lower()
        if cell in own:
            assert "m" not in parameters(line), f"{path.name}: {words[0]} has m="


def test_linting_catches_a_missing_junction():
    line = instances(CASES / "missing_junction.sp")[0]
    assert "ps" not in parameters(line)
    assert "pd" in parameters(line)


def test_continuation_lines_are_joined():
    line = instances(CASES / "continued_line.sp")[0]
    assert set(JUNCTION_KEYS) <= set(parameters(line))

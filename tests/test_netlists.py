from pathlib import Path

import pytest

from netlist import (
    JUNCTION_KEYS,
    cell_of,
    has_own_multiplier,
    instances,
    is_ideal,
    logical_lines,
    missing_junctions,
    parameters,
    subcircuits,
)

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = sorted((ROOT / "blocks").glob("*.sp"))
CASES = ROOT / "tests" / "cases"


def test_blocks_exist():
    assert BLOCKS


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.name)
def test_every_mosfet_has_junctions(path):
    for line in instances(path):
        assert not missing_junctions(line), f"{path.name}: {line.split()[0]} lacks {missing_junctions(line)}"


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.name)
def test_no_ideal_elements(path):
    for line in instances(path):
        assert not is_ideal(line), f"{path.name}: {line}"


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.name)
def test_no_multiplier_on_own_subcircuits(path):
    own = subcircuits(BLOCKS)
    for line in instances(path):
        assert not has_own_multiplier(line, own), f"{path.name}: {line.split()[0]} has m="


# cases
def test_missing_junction_is_rejected():
    line = instances(CASES / "missing_junction.sp")[0]
    assert missing_junctions(line) == ["ps"]


def test_complete_junctions_pass():
    line = instances(CASES / "continued_line.sp")[0]
    assert set(JUNCTION_KEYS) <= set(parameters(line))
    assert missing_junctions(line) == []


def test_dollar_comment_is_dropped():
    lines = instances(CASES / "dollar_comment.sp")
    assert cell_of(lines[0]) == "sky130_fd_pr__nfet_01v8"
    assert "m" not in parameters(lines[0])
    assert missing_junctions(lines[1]) == ["ad", "as", "pd", "ps"]


def test_multiplier_on_own_subcircuit_is_rejected():
    path = CASES / "own_multiplier.sp"
    own = subcircuits([path])
    flagged = [line.split()[0] for line in instances(path) if has_own_multiplier(line, own)]
    assert flagged == ["xtwice"]


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        logical_lines(CASES / "no_such_netlist.sp")


def test_stray_continuation_fails():
    with pytest.raises(ValueError):
        logical_lines(CASES / "stray_continuation.sp")

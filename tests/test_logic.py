import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from logic import BENCHES, parse, totals  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
CHECK = BENCHES["check"][1]
RESET = BENCHES["reset"][1]


def case(name):
    return (CASES / name).read_text()


def view():
    return {**parse(case("check.txt"), CHECK), **parse(case("reset.txt"), RESET)}


def test_known_answer():
    assert parse(case("check.txt"), CHECK) == {"failures": 3, "checks": 120}
    assert parse(case("reset.txt"), RESET) == {"reset_unknowns": 1, "reset_samples": 102}


def test_views_add_up():
    clean = {"failures": 0, "checks": 80, "reset_unknowns": 0, "reset_samples": 102}
    total = totals({"rtl": clean, "netlist": view()})
    assert (total["failures"], total["checks"], total["reset_unknowns"]) == (3, 200, 1)
    assert (total["rtl_failures"], total["netlist_failures"]) == (0, 3)


def test_view_without_checks_fails():
    with pytest.raises(ValueError):
        totals({"rtl": {**view(), "checks": 0}})


@pytest.mark.parametrize("name", ["check_garbled.txt", "check_missing.txt", "check_unfinished.txt", "check_twice.txt"])
def test_bad_output_fails(name):
    with pytest.raises(ValueError):
        parse(case(name), CHECK)

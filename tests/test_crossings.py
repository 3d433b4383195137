import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))

from run import parse_figures, parse_output, render  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
DIVIDER = ["ratio_dc", "ratio_error_pct", "current_ua"]


def case(name):
    return (CASES / name).read_text()


def test_figures_of_each_corner():
    runs, rows = parse_output(case("divider_ratio.txt"), "divider_ratio", DIVIDER)
    assert [(corner, condition) for corner, condition, _ in runs] == [("slow_hot", ""), ("fast_cold", "")]
    assert runs[0][2]["current_ua"] == pytest.approx(0.75548, abs=1e-9)
    assert runs[1][2]["current_ua"] == pytest.approx(0.9431, abs=1e-9)
    assert rows == [case("divider_ratio.txt").splitlines()[2]]


def test_condition_and_ranges():
    bench, corner, condition, figures = parse_figures(case("clock_gen.txt").splitlines()[1])
    assert (bench, corner, condition) == ("clock_gen", "slow_hot", "vdd=3.6 vdd18=1.98")
    assert figures["dead_time_ns"] == pytest.approx(1.7192, abs=1e-9)
    assert figures["t_off3"] == "2.0174e-07..6.0174e-07"


@pytest.mark.parametrize("name", ["garbled.txt", "not_a_number.txt", "missing_figure.txt", "crashed.txt"])
def test_bad_output_fails(name):
    with pytest.raises(ValueError):
        parse_output(case(name), "divider_ratio", DIVIDER)


def test_failed_bench_is_listed():
    corner = {"name": "slow_hot", "process": "ss", "vdd": 3.0, "temp": 85, "res": "high",
              "cap": "low", "params": {"vdd18": 1.62}}
    runs, rows = parse_output(case("divider_ratio.txt"), "divider_ratio", DIVIDER)
    import run

    results = {bench: ("signoff sim ...", 1, [], [], "no figures printed") for bench in run.BENCHES}
    results["divider_ratio"] = ("signoff sim ...", 0, runs, rows, None)
    text, failed = render([corner], results)
    assert "divider_ratio" not in failed
    assert "comparator_speed" in failed
    assert "0.7555" in text


def test_missed_rows_are_told_apart():
    import run

    rows = ["row switch_s1, missed: 37.4813 ohm (at most 30) at slow_hot; 6 values from 20.48 to 37.481, 2 outside",
            "row divider_tracking, met on the schematic: 0.3917 % (at most 2) at fast_cold"]
    assert run.missed(rows) == rows[:1]
    assert run.missed(list(reversed(rows))) == rows[:1]

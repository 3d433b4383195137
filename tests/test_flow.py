import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import corner_figures, figures, route_violations  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def sessions(**swapped):
    logs = {corner: case(f"timing_{corner}.log") for corner in ("slow", "fast", "typical")}
    logs.update({corner: case(name) for corner, name in swapped.items()})
    return logs


def test_last_count_of_the_router():
    assert route_violations(case("route.log")) == 0
    assert route_violations(case("route_unfinished.log")) == 2


def test_router_without_count_fails():
    with pytest.raises(ValueError):
        route_violations(case("route_crashed.log"))


def test_corner_known_answer():
    fast = corner_figures(case("timing_fast.log"))
    assert fast["setup_ns"] == pytest.approx(9.9792, abs=1e-6)
    assert fast["hold_ns"] == pytest.approx(0.1471, abs=1e-6)
    assert fast["power_w"] == pytest.approx(1.388438e-05, rel=1e-6)


def test_negative_slack_keeps_its_sign():
    assert corner_figures(case("timing_negative.log"))["hold_ns"] == pytest.approx(-0.0421, abs=1e-6)


def test_worst_of_slow_and_fast():
    result = figures(case("route.log"), sessions())
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(9.9792, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(0.1471, abs=1e-6)
    assert result["controller_power_uw"] == pytest.approx(11.96601, abs=1e-4)


def test_worst_in_either_order():
    slow_worse = figures(case("route.log"), sessions(slow="timing_negative.log"))
    fast_worse = figures(case("route.log"), sessions(fast="timing_negative.log"))
    for result in (slow_worse, fast_worse):
        assert result["setup_slack_ns"] == pytest.approx(3.512, abs=1e-6)
        assert result["hold_slack_ns"] == pytest.approx(-0.0421, abs=1e-6)
    assert slow_worse["hold_slack_fast_ns"] == pytest.approx(0.1471, abs=1e-6)
    assert fast_worse["hold_slack_slow_ns"] == pytest.approx(0.6033, abs=1e-6)


def test_power_is_the_typical_corner():
    result = figures(case("route.log"), sessions(typical="timing_negative.log"))
    assert result["controller_power_uw"] == pytest.approx(9.782484, abs=1e-5)


@pytest.mark.parametrize("name", ["timing_no_hold.log", "timing_garbled.log", "timing_no_power.log"])
def test_bad_session_fails(name):
    with pytest.raises(ValueError):
        figures(case("route.log"), sessions(slow=name))


def test_missing_corner_fails():
    logs = sessions()
    del logs["fast"]
    with pytest.raises(ValueError):
        figures(case("route.log"), logs)

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import activity_power, corner_figures, figures, route_violations  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def sessions(**swapped):
    logs = {corner: case(f"timing_{corner}.log") for corner in ("slow", "fast", "typical")}
    logs.update({corner: case(name) for corner, name in swapped.items()})
    return logs


def windows(**swapped):
    logs = {window: case(f"power_{window}.log") for window in ("idle", "soft_start")}
    logs.update({window: case(name) for window, name in swapped.items()})
    return logs


def test_last_count_of_the_router():
    assert route_violations(case("route.log")) == 0
    assert route_violations(case("route_unfinished.log")) == 2


def test_router_without_count_fails():
    with pytest.raises(ValueError):
        route_violations(case("route_crashed.log"))


def test_corner_known_answer():
    slow = corner_figures(case("timing_slow.log"))
    assert slow["setup_ns"] == pytest.approx(24.0759, abs=1e-6)
    assert slow["hold_ns"] == pytest.approx(0.6648, abs=1e-6)
    assert slow["en_margin_ns"] == pytest.approx(10.123, abs=1e-6)
    assert slow["power_w"] == pytest.approx(6.831452e-06, rel=1e-6)


def test_setup_is_not_the_bound_on_en():
    # the session's worst slack is the max-delay margin on en, 10.123 ns
    assert corner_figures(case("timing_slow.log"))["setup_ns"] != pytest.approx(10.123, abs=1e-3)


def test_negative_slack_keeps_its_sign():
    assert corner_figures(case("timing_negative.log"))["hold_ns"] == pytest.approx(-0.0421, abs=1e-6)


def test_worst_of_slow_and_fast():
    result = figures(case("route.log"), sessions(), windows())
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(24.0759, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(0.1845, abs=1e-6)
    assert result["en_max_delay_margin_ns"] == pytest.approx(10.0057, abs=1e-6)
    assert result["setup_slack_fast_ns"] == pytest.approx(26.1134, abs=1e-6)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.6648, abs=1e-6)
    assert result["controller_power_uw"] == pytest.approx(7.926575, abs=1e-5)


def test_worst_in_either_order():
    slow_worse = figures(case("route.log"), sessions(slow="timing_negative.log"), windows())
    fast_worse = figures(case("route.log"), sessions(fast="timing_negative.log"), windows())
    for result in (slow_worse, fast_worse):
        assert result["setup_slack_ns"] == pytest.approx(3.512, abs=1e-6)
        assert result["hold_slack_ns"] == pytest.approx(-0.0421, abs=1e-6)
        assert result["en_max_delay_margin_ns"] == pytest.approx(8.75, abs=1e-6)
    assert slow_worse["hold_slack_fast_ns"] == pytest.approx(0.1845, abs=1e-6)
    assert slow_worse["en_max_delay_margin_fast_ns"] == pytest.approx(10.0057, abs=1e-6)
    assert fast_worse["hold_slack_slow_ns"] == pytest.approx(0.6648, abs=1e-6)
    assert fast_worse["setup_slack_slow_ns"] == pytest.approx(24.0759, abs=1e-6)


def test_power_is_the_typical_corner():
    result = figures(case("route.log"), sessions(typical="timing_negative.log"), windows())
    assert result["controller_power_uw"] == pytest.approx(9.782484, abs=1e-5)


def test_power_from_each_window():
    assert activity_power(case("power_idle.log")) == pytest.approx(3.736981e-06, rel=1e-6)
    result = figures(case("route.log"), sessions(), windows())
    assert result["idle_power_uw"] == pytest.approx(3.736981, abs=1e-5)
    assert result["soft_start_power_uw"] == pytest.approx(14.53401, abs=1e-4)


def test_windows_are_not_swapped():
    result = figures(case("route.log"), sessions(), windows(idle="power_soft_start.log",
                                                            soft_start="power_idle.log"))
    assert result["idle_power_uw"] == pytest.approx(14.53401, abs=1e-4)
    assert result["soft_start_power_uw"] == pytest.approx(3.736981, abs=1e-5)


@pytest.mark.parametrize("name", ["timing_no_hold.log", "timing_garbled.log", "timing_no_power.log",
                                  "timing_no_margin.log"])
def test_bad_session_fails(name):
    with pytest.raises(ValueError):
        figures(case("route.log"), sessions(slow=name), windows())


@pytest.mark.parametrize("name", ["power_unannotated.log", "power_no_vcd.log", "timing_no_power.log"])
def test_bad_power_session_fails(name):
    with pytest.raises(ValueError):
        figures(case("route.log"), sessions(), windows(idle=name))


def test_missing_corner_fails():
    logs = sessions()
    del logs["fast"]
    with pytest.raises(ValueError):
        figures(case("route.log"), logs, windows())


def test_missing_window_fails():
    logs = windows()
    del logs["soft_start"]
    with pytest.raises(ValueError):
        figures(case("route.log"), sessions(), logs)

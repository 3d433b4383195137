import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import simulation_netlist  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "layout"


def test_merged_fingers_carry_their_mismatch_area():
    lines = simulation_netlist.for_simulation((CASES / "merged.spice").read_text()).splitlines()
    assert lines[3].endswith("w=2.5 l=0.75 M=264 mult=264")
    assert lines[4].endswith("w=1 l=0.15")


def test_other_devices_keep_their_lines():
    lines = simulation_netlist.for_simulation((CASES / "merged.spice").read_text()).splitlines()
    assert lines[5] == "X2 A VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30"
    assert lines[7] == "C0 A VSS 1.2f"


def test_generated_net_names_are_plain():
    text = simulation_netlist.for_simulation((CASES / "merged.spice").read_text())
    assert "#" not in text and "X3 m1_11396_27519_ C VSS" in text


def test_mult_given_twice_fails():
    with pytest.raises(ValueError):
        simulation_netlist.for_simulation((CASES / "merged_with_mult.spice").read_text())


def test_netlist_without_subcircuit_fails():
    with pytest.raises(ValueError):
        simulation_netlist.for_simulation((CASES / "no_subcircuit.spice").read_text())

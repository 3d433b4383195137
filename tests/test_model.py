import json
import math
import shutil
from pathlib import Path

import pytest

from model import chain, parameters, spice

CASES = Path(__file__).resolve().parent / "cases" / "model"


def ideal(**changes):
    """A stage with no losses: full settling, no bottom plate, no bias and no switching energy."""
    values = {name: 0.0 for name in parameters.UNITS}
    values.update(vin=3.3, vdd18=1.8, r_phase1=40.0, r_phase2=40.0, cfly=400e-12, cmid=1e-9,
                  phase1_conduction=1e-6, trip_low=1.46, trip_high=1.46)
    values.update(changes)
    return values


def flat_ldo(vmid_ua=0.0, vdd18_ua=0.0, dropout_mv=50.0):
    rows = [[level, load, value] for level in (1.4, 1.5) for load in (0.0, 3e-3) for value in [vmid_ua]]
    bias = [[level, load, vdd18_ua] for level in (1.4, 1.5) for load in (0.0, 3e-3)]
    return chain.Ldo({"ldo_vmid": rows, "ldo_vdd18": bias, "dropout": [[1e-3, dropout_mv]],
                      "rejection": [[1e3, 60.0], [1e8, 20.0]]})


# equations
def test_slow_switching_limit():
    assert chain.slow_switching_limit(400e-12, 15e6) == pytest.approx(41.667, rel=1e-4)


def test_fast_switching_limit_is_two_ron_for_equal_switches():
    assert chain.fast_switching_limit(2 * 30.0, 2 * 30.0) == pytest.approx(60.0)


def test_output_resistance_is_root_sum_of_squares():
    assert chain.output_resistance(400e-12, 15e6, 44.0, 40.0) == pytest.approx(math.hypot(41.667, 42.0), rel=1e-4)


def test_full_grant_step_and_its_sign():
    ratio = chain.sharing_ratio(400e-12, 1e-9)
    assert ratio == pytest.approx(0.2857, rel=1e-3)
    assert chain.full_grant_step(ratio, 3.3, 1.46) == pytest.approx(0.15510, rel=1e-3)
    assert chain.full_grant_step(ratio, 2.8, 1.46) < 0


def test_settled_share_after_one_time_constant():
    tau = 40.0 * chain.series(400e-12, 1e-9)
    assert chain.settled_share(tau, 40.0, 400e-12, 1e-9) == pytest.approx(1 - math.exp(-1))


def test_phase1_charge():
    assert chain.phase1_charge(3.3, 1.46, 400e-12, 1e-9, 1.0) == pytest.approx(108.57e-12, rel=1e-3)


def test_grant_rate_and_droop():
    assert chain.grant_rate(1e-3, 250e-12) == pytest.approx(4e6)
    assert chain.droop_per_clock(1e-3, 400e-12, 1e-9) == pytest.approx(47.62e-3, rel=1e-3)


def test_interpolate_between_and_beyond():
    points = [(0.0, 1.0), (1.0, 3.0), (3.0, 4.0)]
    assert chain.interpolate(points, 0.5) == pytest.approx(2.0)
    assert chain.interpolate(points, 2.0) == pytest.approx(3.5)
    assert chain.interpolate(points, 5.0) == pytest.approx(5.0)


def test_rejection_is_interpolated_in_log_frequency():
    assert chain.rejection_db([[1e3, 60.0], [1e5, 20.0]], 1e4) == pytest.approx(40.0)


def test_ldo_bias_levels_in_either_order():
    rows = [[1.4, 0.0, 2.0], [1.4, 1e-3, 52.0], [1.5, 0.0, 2.0], [1.5, 1e-3, 48.0]]
    for given in (rows, rows[::-1]):
        ldo = chain.Ldo({"ldo_vmid": given, "ldo_vdd18": given, "dropout": [[1e-3, 50.0]], "rejection": []})
        assert ldo.vmid_bias(1e-3, 1.45) == pytest.approx(50e-6)
        assert ldo.vmid_bias(0.5e-3, 1.4) == pytest.approx(27e-6)
        assert ldo.dropout(0.5e-3) == pytest.approx(25e-3)


# burst
def test_every_clock_granted_settles_where_the_grant_meets_the_load():
    values = ideal()
    cycle = chain.burst(values, 3.3, 5e-3)
    assert cycle.rate == pytest.approx(chain.CLOCK)
    expected = (3.3 - 5e-3 / chain.CLOCK / (2 * chain.series(400e-12, 1e-9))) / 2
    assert cycle.rests[-1] == pytest.approx(expected, abs=1e-4)


def test_burst_charge_balance():
    values = ideal(vmid_dip=5e-3)
    current = 1e-3
    cycle = chain.burst(values, 3.3, current)
    bottom = 5e-3 * 1e-9
    delivered = [2 * chain.phase1_charge(3.3, rest, 400e-12, 1e-9, 1.0) - bottom
                 for rest, granted in zip(cycle.rests, cycle.grants) if granted]
    assert sum(delivered) * chain.CLOCK / len(cycle.rests) == pytest.approx(current, rel=0.05)
    assert 2e6 < cycle.rate < 6e6


def test_trough_is_the_lowest_of_dips_and_samples():
    values = ideal(vmid_dip=20e-3)
    low = chain.burst(values, 3.3, 1e-3)
    assert low.trough == pytest.approx(min(rest for rest, granted in zip(low.rests, low.grants) if granted) - 20e-3)
    assert low.trough < chain.burst(ideal(vmid_dip=1e-3), 3.3, 1e-3).trough


def test_offset_moves_the_trough_with_it():
    values = ideal()
    assert chain.burst(values, 3.3, 1e-3, offset=0.02).mean > chain.burst(values, 3.3, 1e-3, offset=-0.02).mean


# efficiency
def test_lossless_chain_is_vout_over_half_vin():
    operation = chain.operate(ideal(), flat_ldo(), 1e-3, 3.3, 1.8)
    assert operation.efficiency == pytest.approx(1.2 / 1.65)


def test_switching_energy_costs_rate_times_energy():
    operation = chain.operate(ideal(drive_energy=25e-12, stage_energy=10e-12), flat_ldo(), 1e-3, 3.3, 1.8)
    power = 1.65 * 1e-3 + operation.rate * 35e-12
    assert operation.efficiency == pytest.approx(1.2e-3 / power)


def test_bias_on_both_rails():
    operation = chain.operate(ideal(comparator_quiet=10e-6, comparator_asking=10e-6), flat_ldo(50.0, 5.0),
                              1e-3, 3.3, 1.8)
    power = 1.65 * 1.05e-3 + 1.8 * 5e-6 + 10e-6
    assert operation.efficiency == pytest.approx(1.2e-3 / power, rel=1e-6)


def test_output_follows_the_trough_out_of_regulation():
    operation = chain.operate(ideal(), flat_ldo(dropout_mv=400.0), 1e-3, 3.3, 1.8)
    assert operation.vout == pytest.approx(operation.cycle.trough - 0.4)
    assert operation.vout < 1.2


# parameter file
def test_parameter_file_round_trip(tmp_path):
    model = parameters.read(CASES / "parameters_typical.json")
    assert model["values"]["cfly"] == pytest.approx(400.415e-12)
    assert model["values"]["drive_energy"] == pytest.approx(22.0644e-12)
    path = tmp_path / "again.json"
    raw = json.loads((CASES / "parameters_typical.json").read_text())
    printed = {name: entry["value"] for name, entry in raw["parameters"].items()}
    tables = {name: entry["rows"] for name, entry in raw["tables"].items()}
    parameters.write(path, "typical", printed, tables, run="test")
    assert parameters.read(path)["values"] == model["values"]


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.read(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text((CASES / "parameters_typical.json").read_text()[:-200])
    with pytest.raises(parameters.ParameterError):
        parameters.read(path)


@pytest.mark.parametrize("change", [
    lambda document: document["parameters"].pop("cfly"),
    lambda document: document["parameters"]["cfly"].update(unit="nF"),
    lambda document: document["parameters"]["cfly"].update(value="400"),
    lambda document: document["parameters"]["cfly"].update(value=float("nan")),
    lambda document: document["tables"]["dropout"].update(rows=[]),
    lambda document: document["tables"]["rejection"]["rows"].append([1e6]),
])
def test_damaged_parameter_fails(tmp_path, change):
    document = json.loads((CASES / "parameters_typical.json").read_text())
    change(document)
    path = tmp_path / "damaged.json"
    path.write_text(json.dumps(document))
    with pytest.raises(parameters.ParameterError):
        parameters.read(path)


# simulator output
def test_figures_and_tables_of_a_log():
    log = (CASES / "block.log").read_text()
    assert spice.figures(log) == {"cmid_pf": 1000.23, "r_phase2_ohm": 38.5942, "r_phase1_ohm": 43.4019}
    assert spice.tables(log) == {"dropout_mv": [[1e-3, 49.3973], [3e-3, 209.604]],
                                 "rejection_db": [[25118.9, 54.5639]]}
    assert spice.errors(log) == []


def test_empty_figure_fails():
    with pytest.raises(spice.SimulationError):
        spice.figures((CASES / "garbled.log").read_text())


@pytest.mark.parametrize("line", ["param x = 1.2.3", "param x = nan", "param x 1", "param x = 1\nparam x = 2"])
def test_unreadable_figures_fail(line):
    with pytest.raises(spice.SimulationError):
        spice.figures(line)


@pytest.mark.parametrize("line", ["table x 1e-3", "table x 1 abc", "table"])
def test_unreadable_tables_fail(line):
    with pytest.raises(spice.SimulationError):
        spice.tables(line)


def test_errors_of_a_failed_run():
    assert spice.errors((CASES / "failed.log").read_text()) == ["Error: measure  vmid_drop  when : out of interval"]


def test_assembled_deck(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    shutil.copy(CASES / "deck.sp", deck)
    text = spice.assemble(deck, "/run/header.spice", "/run/cells.spice", Path("/project"))
    lines = text.splitlines()
    assert lines[:3] == ["title line of a test deck", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3] == f".include {(deck.parent / '../../../blocks/kolra.sp').resolve()}"
    assert 'sim_args=["/project/build/burst_ctrl"]' in lines[4]
    assert lines[-1] == "vin vin 0 {vdd}"


def test_failed_run_raises(tmp_path):
    process = spice.start("broken deck\nx1 a b nonexistent_cell", tmp_path, "broken")
    with pytest.raises(spice.SimulationError):
        spice.finish(process)


# waveform for the spectrum
def test_waveform_droops_between_grants_and_dips_at_one():
    values = ideal(vmid_dip=5e-3)
    cycle = chain.burst(values, 3.3, 1e-3)
    samples = chain.waveform(values, 3.3, 1e-3, cycle, points=8)
    assert len(samples) == 8 * len(cycle.rests)
    first = cycle.grants.index(False)
    clock = samples[8 * first:8 * first + 8]
    step = 1e-3 / chain.CLOCK / 8 / 1.4e-9
    assert clock[0] - clock[1] == pytest.approx(step, rel=1e-6)
    granted = cycle.grants.index(True)
    assert samples[8 * granted] == pytest.approx(cycle.rests[granted] - 5e-3)


# offsets read back from an offset run
def test_offsets_of_a_run():
    from model import plots
    assert plots.offsets(CASES / "offset_run") == pytest.approx([-4.541e-3, 2e-3], rel=1e-3)


@pytest.mark.parametrize("folder", ["offset_garbled", "absent"])
def test_offsets_of_a_bad_run_fail(folder):
    from model import plots
    with pytest.raises(ValueError):
        plots.offsets(CASES / folder)


def test_expected_measure_failure_is_let_through():
    log = (CASES / "failed.log").read_text()
    assert spice.errors(log, may_fail=("vmid_drop",)) == []
    assert spice.errors(log, may_fail=("asked",)) == ["Error: measure  vmid_drop  when : out of interval"]

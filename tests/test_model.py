import cmath
import json
import math
import shutil
from pathlib import Path

import pytest

from model import bench, chain, controller, grant, parameters, plots, spice

CASES = Path(__file__).resolve().parent / "cases" / "model"


def ideal(share=1.0, **changes):
    """A stage with no losses: no bottom plate, no bias and no switching energy, settled to share."""
    values = {name: 0.0 for name in parameters.UNITS}
    values.update(vin=3.3, vdd18=1.8, r_phase1=40.0, r_phase2=40.0, cfly=400e-12, cmid=1e-9,
                  vmid_hold=1.42, trip_low=1.46, trip_high=1.46)
    values.update(changes)
    full = 2 * chain.series(values["cfly"], values["cmid"]) * (values["vin"] - 2 * values["vmid_hold"])
    values["grant_charge"] = share * full - values["vmid_dip"] * values["cmid"]
    return values


def flat_ldo(vmid_ua=0.0, vdd18_ua=0.0, dropout_mv=50.0, transfer=((1e3, -60.0, 0.0), (1e9, -60.0, 0.0))):
    rows = [[level, load, value] for level in (1.4, 1.5) for load in (0.0, 3e-3) for value in [vmid_ua]]
    bias = [[level, load, vdd18_ua] for level in (1.4, 1.5) for load in (0.0, 3e-3)]
    return chain.Ldo({"ldo_vmid": rows, "ldo_vdd18": bias, "dropout": [[1e-3, dropout_mv]],
                      "ldo_transfer": [list(row) for row in transfer], "ldo_input": [[1e3, 0.0], [1e9, 0.0]]})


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


def test_phase1_share_from_the_held_grant():
    assert chain.phase1_share(ideal()) == pytest.approx(1.0)
    values = ideal(share=0.9, vmid_dip=7e-3)
    assert chain.phase1_share(values) == pytest.approx(0.9)
    assert chain.grant_charge(values, 1.42) == pytest.approx(values["grant_charge"])
    assert chain.grant_charge(values, 1.38) > chain.grant_charge(values, 1.42)


def test_phase1_share_fails_with_vmid_held_at_half_vin():
    with pytest.raises(ValueError):
        chain.phase1_share(dict(ideal(), vmid_hold=1.65))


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


def test_transfer_in_log_frequency_with_the_phase_unwrapped():
    transfer = chain.Transfer([[1e5, -20.0, -170.0], [1e3, -60.0, 0.0], [1e7, -40.0, 170.0]])
    assert transfer(1e4) == pytest.approx(cmath.rect(10 ** (-40 / 20), math.radians(-85.0)))
    # 170 after -170 is a further 20 degrees of lag, not 340 of lead
    lag = -170.0 - 20.0 * (1 + math.log10(3)) / 2
    assert transfer(3e6) == pytest.approx(cmath.rect(10 ** ((-20.0 - 20.0 * (1 + math.log10(3)) / 2) / 20),
                                                     math.radians(lag)))
    assert abs(transfer(1e12)) == pytest.approx(0.01)


def test_transfer_needs_two_points():
    with pytest.raises(ValueError):
        chain.Transfer([[1e3, -60.0, 0.0]])


def test_ldo_bias_levels_in_either_order():
    rows = [[1.4, 0.0, 2.0], [1.4, 1e-3, 52.0], [1.5, 0.0, 2.0], [1.5, 1e-3, 48.0]]
    transfer = [[1e3, -60.0, 0.0], [1e6, -30.0, -90.0]]
    for given in (rows, rows[::-1]):
        ldo = chain.Ldo({"ldo_vmid": given, "ldo_vdd18": given, "dropout": [[1e-3, 50.0]], "ldo_transfer": transfer,
                         "ldo_input": [[1e6, 40.0], [1e3, 1.0]]})
        assert ldo.vmid_bias(1e-3, 1.45) == pytest.approx(50e-6)
        assert ldo.vmid_bias(0.5e-3, 1.4) == pytest.approx(27e-6)
        assert ldo.dropout(0.5e-3) == pytest.approx(25e-3)
        assert ldo.input_capacitance(10 ** 4.5) == pytest.approx(20.5e-12)
        assert ldo.input_capacitance(1e8) == pytest.approx(40e-12)


# burst
def test_every_clock_granted_settles_where_the_grant_meets_the_load():
    values = ideal()
    cycle = chain.burst(values, 3.3, 5e-3)
    assert cycle.sampled == 1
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


def test_added_capacitance_slows_the_droop_and_shrinks_the_step():
    values = ideal()
    alone = chain.burst(values, 3.3, 1e-3, light=False)
    loaded = chain.burst(values, 3.3, 1e-3, light=False, added=100e-12)
    droop = [a - b for a, b, granted in zip(alone.rests, alone.rests[1:], alone.grants) if not granted]
    assert droop[0] == pytest.approx(1e-3 / chain.CLOCK / 1.4e-9)
    droop = [a - b for a, b, granted in zip(loaded.rests, loaded.rests[1:], loaded.grants) if not granted]
    assert droop[0] == pytest.approx(1e-3 / chain.CLOCK / 1.5e-9)


def test_operation_takes_the_ldo_capacitance_at_its_grant_rate():
    ldo = flat_ldo()
    ldo.inputs = [(3.0, 0.0), (9.0, 60e-12)]
    operation = chain.operate(ideal(), ldo, 1e-3, 3.3, 1.8)
    assert operation.cycle.added == pytest.approx(ldo.input_capacitance(operation.rate), rel=0.2)
    assert operation.cycle.added > 30e-12


def test_window_holds_whole_burst_periods():
    cycle = chain.burst(ideal(vmid_dip=5e-3), 3.3, 1e-3, grants=5)
    assert cycle.grants[0] and sum(cycle.grants) == 5
    assert cycle.rate == pytest.approx(5 / len(cycle.grants) * chain.CLOCK)


# sampling
def test_sampling_rate_halves_after_each_eight_denials():
    sampler = chain.Sampler()
    steps = []
    for _ in range(40):
        sampler.decided(False)
        steps.append(sampler.step)
    assert steps[6] == 1 and steps[7] == 2 and steps[15] == 4 and steps[23] == 8 and steps[-1] == 8
    sampler.decided(True)
    assert sampler.step == 1 and sampler.denials == 0


def test_sampled_clocks_follow_the_phase_count():
    sampler = chain.Sampler()
    sampler.step = 4
    assert [clock for clock in range(16) if sampler.sampled(clock)] == [0, 4, 8, 12]
    assert all(chain.Sampler(light=False).sampled(clock) for clock in range(16))


def test_light_load_samples_fewer_clocks_and_grants_only_on_sampled_ones():
    values = ideal(vmid_dip=5e-3, trip_high=1.47)
    light = chain.burst(values, 3.3, 10e-6)
    full = chain.burst(values, 3.3, 10e-6, light=False)
    assert 1 / chain.SLOWEST < light.sampled < 0.5
    assert full.sampled == 1 and full.counted == 1
    assert light.counted < light.sampled
    assert light.asking == pytest.approx(light.rate / chain.CLOCK / light.sampled)


def test_comparator_power_weights_decisions_by_the_sampled_share():
    values = ideal(comparator_quiet=1e-12, comparator_asking=2e-12, comparator_held=0.1e-12)
    cycle = chain.Cycle(rate=0, added=0, sampled=0.25, counted=0.25, asking=0.5, mean=0, trough=0, peak=0,
                        rests=[], grants=[], samples=[])
    expected = chain.CLOCK * (0.25 * 1.5e-12 + 0.75 * 0.1e-12)
    assert chain.comparator_power(values, cycle) == pytest.approx(expected)


def test_controller_power_counts_each_rate():
    energies = {"flop": 40e-15, "gate": 30e-15}
    power = chain.controller_power([(15e6, 3), (1e6, 5)], [(15e6, 2)], energies)
    assert power == pytest.approx(15e6 * 3 * 40e-15 + 1e6 * 5 * 40e-15 + 15e6 * 2 * 30e-15)


# headroom and no-load margin
def test_no_load_margin_and_offset_at_vmid():
    values = ideal(trip_low=1.455, trip_high=1.465)
    assert chain.no_load_margin(values, 3.0) == pytest.approx(0.035)
    assert chain.no_load_margin(values, 3.0, offset=0.01) == pytest.approx(0.025)
    assert chain.offset_at_vmid(values, 12e-3) == pytest.approx(12e-3 * 1.46 / 1.2)


# efficiency
def test_lossless_chain_is_vout_over_half_vin():
    operation = chain.operate(ideal(), flat_ldo(), 1e-3, 3.3, 1.8)
    assert operation.efficiency == pytest.approx(1.2 / 1.65)


def test_switching_energy_costs_rate_times_energy():
    operation = chain.operate(ideal(drive_energy=25e-12, stage_energy=10e-12), flat_ldo(), 1e-3, 3.3, 1.8)
    power = 1.65 * 1e-3 + operation.rate * 35e-12
    assert operation.efficiency == pytest.approx(1.2e-3 / power)


def test_bias_on_both_rails():
    energy = 10e-6 / chain.CLOCK
    values = ideal(comparator_quiet=energy, comparator_asking=energy, comparator_held=energy)
    operation = chain.operate(values, flat_ldo(50.0, 5.0), 1e-3, 3.3, 1.8)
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
    assert model["values"]["grant_charge"] == pytest.approx(237.391e-12)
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
    lambda document: document["tables"]["ldo_transfer"]["rows"].append([1e6, -30.0]),
    lambda document: document["tables"].pop("ldo_input"),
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


def test_expected_measure_failure_is_let_through():
    log = (CASES / "failed.log").read_text()
    assert spice.errors(log, may_fail=("vmid_drop",)) == []
    assert spice.errors(log, may_fail=("asked",)) == ["Error: measure  vmid_drop  when : out of interval"]


def test_printed_lines():
    log = "efficiency_pct = 41.5\nstart               =  1.2e-06\nvout_high = 1.2 at= 3e-06\nload_ua = 10\nload_ua = 10\n"
    assert spice.printed(log, ("efficiency_pct", "load_ua")) == {"efficiency_pct": 41.5, "load_ua": 10.0}
    with pytest.raises(spice.SimulationError):
        spice.printed(log, ("vout_high",))
    with pytest.raises(spice.SimulationError):
        spice.printed(log + "load_ua = 11\n", ("load_ua",))
    with pytest.raises(spice.SimulationError):
        spice.printed("load_ua = ten\n", ("load_ua",))


def test_assembled_deck_drops_its_own_default(tmp_path):
    deck = tmp_path / "light.sp"
    deck.write_text("title\n.param iload=10u\n.param iload=1u other=2\nvin vin 0 {vdd}\n")
    with pytest.raises(spice.SimulationError):
        spice.assemble(deck, "h", "n", tmp_path, drop_params=("iload",))
    deck.write_text("title\n.param iload = 10u\n.param vmid=1.46\nvin vin 0 {vdd}\n")
    lines = spice.assemble(deck, "h", "n", tmp_path, drop_params=("iload",)).splitlines()
    assert lines[3:] == [".param vmid=1.46", "vin vin 0 {vdd}"]


# the bench's own checks
@pytest.mark.parametrize("text, amperes", [("10u", 10e-6), ("100U", 100e-6), ("1m", 1e-3), ("0.002", 2e-3)])
def test_load_of_a_parameter(text, amperes):
    assert bench.load_of(text) == pytest.approx(amperes)


@pytest.mark.parametrize("text", ["", "ten", "0", "-10u", "1"])
def test_load_of_a_bad_parameter_fails(text):
    with pytest.raises((ValueError, spice.SimulationError)):
        bench.load_of(text)


def test_grant_window_must_end_settled():
    bench.settled({"unsettled_uv": -3.0})
    for printed in ({"unsettled_uv": 8000.0}, {"unsettled_uv": -80.0}, {}):
        with pytest.raises(spice.SimulationError):
            bench.settled(printed)


def test_grant_energies_of_two_logs():
    grant_log = "param drive_energy_pj = 22\nparam stage_energy_pj = 11.5\nparam unsettled_uv = 1\n"
    figures = grant.energies(grant_log, "energy_pj = 34.0\nclock generator alone per grant 22 pJ\n")
    assert figures == {"grant_energy_pj": 33.5, "bench_grant_energy_pj": 34.0, "grant_energy_error_pj": 0.5}
    assert grant.energies(grant_log, "energy_pj = 33.0\n")["grant_energy_error_pj"] == pytest.approx(0.5)


@pytest.mark.parametrize("grant_log, clock_gen_log", [
    ("param drive_energy_pj = 22\nparam stage_energy_pj = 11.5\nparam unsettled_uv = 1\n", "energy = 34\n"),
    ("param drive_energy_pj = 22\nparam unsettled_uv = 1\n", "energy_pj = 34\n"),
    ("param drive_energy_pj = 22\nparam stage_energy_pj = 11.5\nparam unsettled_uv = 8000\n", "energy_pj = 34\n"),
])
def test_grant_energies_of_bad_logs_fail(grant_log, clock_gen_log):
    with pytest.raises((spice.SimulationError, KeyError)):
        grant.energies(grant_log, clock_gen_log)


# controller estimate from liberty
def test_liberty_energies():
    each = controller.energies((CASES / "cells.lib").read_text())
    fall = 0.02 + 0.01 * (0.1 - 0.01) / (0.5 - 0.01)
    assert each["flop"] == pytest.approx(1e-12 * (fall + 0.01 + 0.002 * 4))
    assert each["gate"] == pytest.approx(1e-12 * (0.015 + 0.005 + 0.004 * 4))
    assert each["pulse"] == pytest.approx(1e-12 * (0.003 + 0.02))


def test_controller_power_from_liberty():
    text = (CASES / "cells.lib").read_text()
    each = controller.energies(text)
    cycle = chain.Cycle(rate=0, added=0, sampled=0.2, counted=0.1, asking=0, mean=0, trough=0, peak=0,
                        rests=[], grants=[], samples=[])
    counted = 0.1 * chain.CLOCK
    expected = (chain.CLOCK * (3 * each["flop"] + 2 * each["gate"]) + counted * (5 * each["flop"] + each["pulse"]))
    assert controller.power("typical", cycle, text) == pytest.approx(expected)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_1"),
    lambda text: text.replace("nom_voltage", "voltage"),
    lambda text: text[:text.index('pin ("GCLK")') + 40],
    lambda text: text.replace('values("0.0200000000, 0.0300000000")', 'values("0.0200000000")'),
])
def test_damaged_liberty_fails(damage):
    with pytest.raises(controller.LibertyError):
        controller.energies(damage((CASES / "cells.lib").read_text()))


def test_liberty_of_an_unknown_corner_fails():
    with pytest.raises(controller.LibertyError):
        controller.liberty("slow_hot")


# ripple through the ldo
def test_ripple_of_a_sine_through_a_flat_transfer():
    samples = [1.46 + 0.05 * math.sin(2 * math.pi * 3 * n / 64) for n in range(64)]
    flat = flat_ldo(transfer=((1e3, -20.0, -45.0), (1e9, -20.0, -45.0))).transfer
    assert chain.ripple(samples, 64e6, flat) == pytest.approx(0.01, rel=1e-6)


def test_ripple_weighs_each_harmonic_at_its_own_frequency():
    # the fundamental at 1 MHz passes at -20 dB and its third harmonic at -40 dB
    samples = [0.1 * math.cos(2 * math.pi * n / 60) + 0.1 * math.cos(6 * math.pi * n / 60) for n in range(60)]
    transfer = chain.Transfer([[1e6, -20.0, 0.0], [3e6, -40.0, 0.0]])
    out = [0.01 * math.cos(2 * math.pi * n / 60) + 0.001 * math.cos(6 * math.pi * n / 60) for n in range(60)]
    assert chain.ripple(samples, 60e6, transfer) == pytest.approx(max(out) - min(out), rel=1e-6)
    with pytest.raises(ValueError):
        chain.ripple(samples[:3], 60e6, transfer)


def test_repeat_finds_the_shortest_whole_period():
    cycle = chain.Cycle(rate=0, added=0, sampled=1, counted=1, asking=0, mean=0, trough=0, peak=0,
                        rests=[1.40, 1.52, 1.47, 1.42, 1.45, 1.51] * 2, grants=[True, False, False, True, False, False] * 2,
                        samples=[])
    assert chain.repeat(cycle) == 6
    cycle.rests = [1.40, 1.52, 1.47] * 4
    assert chain.repeat(cycle) == 3


def test_model_ripple_at_one_milliampere_is_its_vmid_swing_times_the_transfer():
    values = ideal(share=0.93, vmid_dip=7e-3)
    ldo = flat_ldo(transfer=((1e3, -20.0, 0.0), (1e9, -20.0, 0.0)))
    operation = chain.operate(values, ldo, 1e-3, 3.3, 1.8)
    clocks = chain.repeat(operation.cycle)
    samples = chain.waveform(values, 3.3, operation.vmid_current, operation.cycle, points=16, clocks=clocks)
    swing = max(samples) - min(samples)
    assert chain.ripple(samples, 16 * chain.CLOCK, ldo.transfer) == pytest.approx(0.1 * swing, rel=1e-6)


# figures read back for the plots
def test_measured_figures_of_a_run(tmp_path):
    (tmp_path / "command.log").write_text("load_ua = 10\ntransistor_efficiency_pct = 40.5\n")
    assert plots.measured(tmp_path, ("load_ua",)) == {"load_ua": 10.0}
    with pytest.raises(ValueError):
        plots.measured(tmp_path, ("transistor_ripple_mv",))
    with pytest.raises(ValueError):
        plots.measured(tmp_path / "absent", ("load_ua",))

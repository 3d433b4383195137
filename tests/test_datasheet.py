import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "datasheet"))

import curves  # noqa: E402
import render  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"

RIPPLE = {
    "name": "ripple",
    "figure": "steady.ripple_mv",
    "max": 25,
    "unit": "mV",
    "about": "output ripple peak to peak at 1 mA (transistors)",
}
EFFICIENCY = {
    "name": "efficiency",
    "figure": "steady.efficiency_pct",
    "min": 48,
    "unit": "%",
    "about": "efficiency at 1 mA and 3.3 V, counting the 3.3 V and 1.8 V rails (transistors)",
}
REJECTION = {
    "name": "ldo_rejection_1mhz",
    "figure": "ldo_psrr.psrr_1m_db",
    "min": 20,
    "unit": "dB",
    "stretch": True,
    "about": "LDO rejection from its input at 1 MHz and 1 mA, stretch goal (schematic)",
}
BIAS = {
    "name": "ldo_bias",
    "figure": "ldo_bias.bias_vdd18_uw",
    "max": 2,
    "unit": "uW",
    "about": "LDO bias power from VDD18 with no load (schematic)",
}


def test_table_rows():
    table = render.read_table(CASES / "table.md")
    assert len(table) == 4
    assert table[1]["Worst"] == "62.53"
    assert table[1]["Where"] == "slow_cold vdd=3.3"


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        render.read_table(CASES / "garbled_table.md")


def test_missing_table_fails():
    with pytest.raises(FileNotFoundError):
        render.read_table(CASES / "absent.md")


def test_other_file_is_no_table():
    with pytest.raises(ValueError):
        render.read_table(CASES / "mim.sp")


def test_best_follows_the_limit():
    entry = {"Least": "13.4", "Greatest": "19.8"}
    assert render.best(REJECTION, entry) == "19.8"
    assert render.best(BIAS, entry) == "13.4"
    assert render.best(dict(BIAS, min=1), entry) is None


def test_misses_list_only_unmet_rows():
    rows = render.judged([RIPPLE, EFFICIENCY, REJECTION, BIAS], render.read_table(CASES / "table.md"))
    text = render.misses(rows)
    assert "ldo_rejection_1mhz" in text and "ldo_bias" in text
    assert "ripple" not in text and "efficiency" not in text
    assert "19.8 dB" in text


def test_row_missing_from_run_fails():
    absent = dict(RIPPLE, about="a row that the run never printed (schematic)")
    with pytest.raises(ValueError):
        render.judged([absent], render.read_table(CASES / "table.md"))


def test_shown_by():
    assert render.split_about(RIPPLE)[1] == "transistors, comparator extracted"
    assert render.split_about(REJECTION) == (
        "LDO rejection from its input at 1 MHz and 1 mA, stretch goal", "schematic")
    model = {"name": "model_agreement", "figure": "model.efficiency_error_pts", "about": "model against transistors"}
    assert render.split_about(model)[1] == "model against transistors"
    with pytest.raises(ValueError):
        render.split_about({"name": "x", "figure": "unknown.figure", "about": "no source"})


def test_mim_area():
    assert render.mim_area(CASES / "mim.sp") == pytest.approx(700)


def test_mim_without_length_fails():
    with pytest.raises(ValueError):
        render.mim_area(CASES / "mim_without_length.sp")


def test_printed_figure():
    assert render.printed(CASES / "bench.log", "controller_power_uw") == pytest.approx(3.25)
    with pytest.raises(ValueError):
        render.printed(CASES / "bench.log", "absent_figure")


def test_pending_rows():
    assert "``stretch_row``" in render.pending(CASES / "pending")
    with pytest.raises(ValueError):
        render.pending(CASES / "pending_without_reason")


def test_wrdata_columns():
    rows = curves.read_columns(CASES / "loop.txt", 2)
    assert rows[1] == (1e6, [0.0, -120.0])


def test_wrdata_short_row_fails():
    with pytest.raises(ValueError):
        curves.read_columns(CASES / "loop_short_row.txt", 2)


def test_model_table_needs_every_figure():
    with pytest.raises(ValueError):
        render.model_table(CASES / "spec")


def test_model_log_of_one_corner():
    log = render.bench_log(CASES / "spec", "model", "slow_cold_*")
    assert render.printed(log, "efficiency_error_pts") == pytest.approx(0.24)


def test_bench_with_two_runs_fails():
    with pytest.raises(ValueError):
        render.bench_log(CASES / "spec", "flow")
    assert render.bench_log(CASES / "spec", "flow", "typical").parent.name == "typical"


def test_budget_table_gives_the_basis():
    rows = render.judged([RIPPLE], render.read_table(CASES / "table.md"))
    text = render.rows_table(rows, render.bases(CASES / "budgets.toml"))
    assert "the LDO's rejection of VMID's steps" in text


def test_budget_row_without_basis_fails():
    rows = render.judged([EFFICIENCY], render.read_table(CASES / "table.md"))
    with pytest.raises(ValueError):
        render.rows_table(rows, render.bases(CASES / "budgets.toml"))


def test_bases_outside_their_table_fail():
    with pytest.raises(ValueError):
        render.bases(CASES / "budgets_without_table.toml")


def test_light_table_needs_every_figure():
    with pytest.raises(ValueError):
        render.light_table(CASES / "spec")


def test_light_figures_of_one_load():
    log = render.deck_log(CASES / "spec", "light", "typical_iload_10u_vdd_3.3")
    assert render.printed(log, "sampled_share") == pytest.approx(0.1375)


def test_idle_table():
    text = render.idle_table(CASES / "spec")
    assert "1.75" in text and "9.50" in text
    assert text.index("comparator") < text.index("clock gates")


def test_missing_deck_run_fails():
    with pytest.raises(FileNotFoundError):
        render.deck_log(CASES / "spec", "idle", "fast_hot")


def test_controller_table_names_each_corner():
    text = render.controller_table(CASES / "flow.log")
    assert "0.647 ns" in text and "0.184 ns" in text
    assert text.index("0.647 ns") < text.index("0.184 ns")
    assert "ff_n40C_1v95" in text and "3.71 uW" in text


def test_controller_table_needs_every_corner():
    with pytest.raises(ValueError):
        render.controller_table(CASES / "flow_without_fast_hold.log")

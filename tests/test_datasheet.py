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


def test_about_loses_its_netlist():
    assert render.split_about(REJECTION) == "LDO rejection from its input at 1 MHz and 1 mA, stretch goal"
    assert render.split_about({"about": "failures of the bench (in Icarus)"}) == "failures of the bench (in Icarus)"


def test_shown_by_follows_the_drawn_cells():
    drawn = {"comparator", "divider", "ldo"}
    assert render.shown_by(REJECTION, {"ldo"}, drawn) == "extracted layout"
    assert render.shown_by(REJECTION, {"comparator"}, drawn) == "schematic"
    assert render.shown_by(RIPPLE, drawn, drawn) == "transistors, drawn blocks extracted"
    assert render.shown_by(RIPPLE, {"comparator"}, drawn) == "transistors, comparator extracted"
    logic = {"name": "logic_bench", "figure": "logic.failures"}
    assert render.shown_by(logic, drawn, drawn) == "RTL and netlist in Icarus"


def test_bench_of_no_block_fails():
    with pytest.raises(ValueError):
        render.block_of({"name": "x", "figure": "unknown.figure"})


def test_values_by_row():
    values = render.read_values(CASES / "values.csv")
    assert values["ripple"][2] == ("fast_hot", 12.2)
    assert len(values["offset"]) == 5


def test_garbled_values_fail():
    with pytest.raises(ValueError):
        render.read_values(CASES / "values_garbled.csv")
    with pytest.raises(ValueError):
        render.read_values(CASES / "table.md")


def test_spread_over_corners():
    values = render.read_values(CASES / "values.csv")
    assert render.spread(values["ripple"]) == (0.25, 6.3, 12.2)
    assert render.spread(list(reversed(values["ripple"]))) == (0.25, 6.3, 12.2)


def test_spread_takes_the_median_of_typical_samples():
    values = render.read_values(CASES / "values.csv")
    # typical samples 1, 2, 4 and 9 mV: the median is 3 mV, and fast_hot's 0.5 mV is the least
    assert render.spread(values["offset"]) == (0.5, 3.0, 9.0)
    assert render.spread([("fast_hot", 2.0), ("slow_cold", 1.0)]) == (1.0, None, 2.0)
    with pytest.raises(ValueError):
        render.spread([])


def test_figures_table():
    rows = render.judged([RIPPLE, BIAS], render.read_table(CASES / "table.md"), config="kolra")
    text = render.figures_table(rows, {"kolra": render.read_values(CASES / "values.csv")})
    assert "     - 0.25\n     - 6.3\n     - 12.2" in text
    assert "     - 3.57\n     - 3.57\n     - 3.57" in text
    assert "at most 25 mV" in text


def test_figures_table_without_figures_fails():
    rows = render.judged([EFFICIENCY], render.read_table(CASES / "table.md"), config="kolra")
    with pytest.raises(ValueError):
        render.figures_table(rows, {"kolra": render.read_values(CASES / "values.csv")})


def test_conditions():
    row = dict(RIPPLE, at={"iload": ["10u", "1m"]}, samples=20, corners=["typical"])
    assert render.conditions(row) == "iload 10u, 1m; 20 seeds; typical only"
    assert render.conditions(RIPPLE) == ""


def test_conditions_of_the_testbench():
    ripple, efficiency = render.with_conditions([RIPPLE, EFFICIENCY], CASES / "conditions.toml")
    assert render.conditions(dict(ripple, samples=20)) == "1 ns clock edge; 20 seeds"
    assert render.conditions(efficiency) == ""


def test_conditions_of_no_row_fail():
    with pytest.raises(ValueError, match="no_such_row"):
        render.with_conditions([RIPPLE, EFFICIENCY], CASES / "conditions_unknown_row.toml")
    with pytest.raises(ValueError, match="no \\[conditions\\] table"):
        render.with_conditions([RIPPLE], CASES / "conditions_without_table.toml")


def test_layout_text():
    text = render.layout_text(CASES / "report.json", "ldo")
    assert "612,346 um2" in text and "2210 fF" in text
    assert "DRC reads pass and LVS fail" in text


def test_layout_text_needs_both_checks_and_figures():
    with pytest.raises(ValueError):
        render.layout_text(CASES / "report_without_lvs.json", "ldo")
    with pytest.raises(ValueError):
        render.layout_text(CASES / "report.json", "divider")


def test_readme_results_are_replaced():
    text = (CASES / "readme.md").read_text()
    result = render.replace_between(text, render.README_START, render.README_END, "new table")
    assert "an old table" not in result and "new table" in result
    assert result.endswith("After.\n")
    with pytest.raises(ValueError):
        render.replace_between((CASES / "readme_without_end.md").read_text(), render.README_START, render.README_END, "x")


def test_readme_table():
    rows = render.judged([RIPPLE, EFFICIENCY], render.read_table(CASES / "table.md"))
    text = render.readme_table(rows, "the run")
    assert "| output ripple peak to peak at 1 mA | at most 25 mV | 6.04 mV | fast_hot |" in text
    assert "from the run;" in text


def test_mim_area():
    assert render.mim_area(CASES / "mim.sp") == pytest.approx(1000)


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
    with pytest.raises(ValueError):
        render.budget_table(rows, render.bases(CASES / "budgets.toml"))


def test_budget_table_gives_limit_and_basis():
    rows = render.judged([RIPPLE], render.read_table(CASES / "table.md"))
    text = render.budget_table(rows, render.bases(CASES / "budgets.toml"))
    assert "``ripple``" in text and "at most 25 mV" in text and "rejection of VMID" in text
    assert "6.04" not in text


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

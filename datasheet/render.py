import argparse
import json
import re
import sys
import tomllib
from pathlib import Path
from string import Template

from netlist import logical_lines

# the block each bench simulates, and the section of the datasheet that gives its rows
BENCH_BLOCK = {
    "load_steps": "supply",
    "steady": "supply",
    "idle": "supply",
    "startup": "supply",
    "light": "supply",
    "exit": "supply",
    "switch_ron": "power_stage",
    "stage": "power_stage",
    "clock_gen": "clock_gen",
    "power_order": "clock_gen",
    "vdd18_sense": "clock_gen",
    "comparator_offset": "comparator",
    "comparator_speed": "comparator",
    "comparator": "comparator",
    "divider_ratio": "divider",
    "divider": "divider",
    "ldo_psrr": "ldo",
    "ldo_loop": "ldo",
    "ldo_ramp": "ldo",
    "ldo_bias": "ldo",
    "ldo_enable": "ldo",
    "ldo_accuracy": "ldo",
    "ldo": "ldo",
    "logic": "controller",
    "flow": "controller",
    "model": "model",
    "model_grant": "model",
}
BENCH_SHOWN_BY = {
    "supply": "transistors",
    "controller": None,
    "model": "model against transistors",
}
CONTROLLER_SHOWN_BY = {"logic": "RTL and netlist in Icarus", "flow": "routed netlist in OpenSTA"}
PARENTHESIS = re.compile(r"^(.*?)\s*\(([^()]*)\)$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
CORNERS = ("typical", "slow_cold", "fast_hot")
MODEL_FIGURES = ("model_efficiency_pct", "transistor_efficiency_pct", "efficiency_error_pts")
LIGHT_LOADS = ("10u", "100u")
TIMING_LIBRARIES = (("ss_100C_1v60", "slow"), ("ff_n40C_1v95", "fast"))
CONTROLLER_FIGURES = (
    ("setup_slack", "setup slack, clocked paths"),
    ("hold_slack", "hold slack"),
    ("en_max_delay_margin", "margin of the 10 ns bound on EN"),
)
IDLE_FIGURES = (
    ("power stage", "VIN", "stage_vin_uw"),
    ("clock generator", "VIN", "clock_gen_vin_uw"),
    ("clock generator", "VDD18", "clock_gen_vdd18_uw"),
    ("comparator", "VDD18", "comparator_vdd18_uw"),
    ("clock gates", "VDD18", "clock_gates_vdd18_uw"),
    ("LDO", "VDD18", "ldo_vdd18_uw"),
    ("LDO", "VMID", "ldo_vmid_uw"),
    ("LDO, VMID referred to VIN", "VIN", "ldo_vmid_at_vin_uw"),
    ("divider", "VMID", "divider_vmid_uw"),
    ("divider, referred to VIN", "VIN", "divider_vmid_at_vin_uw"),
)


def rows_of(config):
    """Rows of a configuration and the files it includes, with where each was written."""
    rows = []
    data = tomllib.loads(Path(config).read_text())
    if "include" in data:
        rows.extend(rows_of(data["include"]))
    locked = Path(config).name.endswith(".limits.toml")
    for row in data.get("spec", []):
        rows.append(dict(row, locked=locked))
    return rows


def read_table(path):
    """signoff's spec/table.md, as a list of dicts by its header."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise ValueError(f"{path}: not a signoff spec table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    table = []
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}:{number}: {len(cells)} cells under {len(header)} headings")
        table.append(dict(zip(header, cells)))
    return table


def split_about(row):
    """The row's text without the netlist that its last parenthesis names."""
    match = PARENTHESIS.match(row["about"])
    if match and match.group(2) in ("transistors", "schematic", "extracted layout"):
        return match.group(1)
    return row["about"]


def block_of(row):
    bench = row["figure"].split(".")[0]
    if bench not in BENCH_BLOCK:
        raise ValueError(f"row {row['name']}: bench {bench} belongs to no block")
    return BENCH_BLOCK[bench]


def drawn_cells(config):
    """Cells that a configuration simulates from their layout."""
    data = tomllib.loads(Path(config).read_text())
    return {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}


def shown_by(row, drawn, all_drawn):
    """What the row's figure was simulated on, from the configuration's cells."""
    block = block_of(row)
    if block == "controller":
        return CONTROLLER_SHOWN_BY[row["figure"].split(".")[0]]
    if block == "supply":
        extracted = sorted(drawn)
        if not extracted:
            return "transistors, schematics"
        if set(extracted) == set(all_drawn):
            return "transistors, drawn blocks extracted"
        return "transistors, " + " and ".join(extracted) + " extracted"
    if block == "model":
        return BENCH_SHOWN_BY["model"]
    if block == "power_stage" or block == "clock_gen":
        return "schematic"
    return "extracted layout" if block in drawn else "schematic"


def best(row, entry):
    """Best figure over the corners: the least under a max, the greatest over a min."""
    if "max" in row and "min" in row:
        return None
    return entry["Least"] if "max" in row else entry["Greatest"]


def judged(rows, table, drawn=(), all_drawn=(), config="kolra"):
    by_about = {entry["Row"]: entry for entry in table}
    result = []
    for row in rows:
        if row["about"] not in by_about:
            raise ValueError(f"row {row['name']} is missing from the run's table")
        entry = by_about[row["about"]]
        result.append(dict(
            row,
            entry=entry,
            config=config,
            description=split_about(row),
            shown=shown_by(row, set(drawn), set(all_drawn)),
        ))
    return result


def status(entry):
    """signoff's status without the netlist it names, since the Shown by column says that."""
    for word in ("not measured", "measured", "missed", "met"):
        if entry["Status"].startswith(word):
            return word
    raise ValueError(f"unknown status: {entry['Status']}")


def with_unit(value, row):
    if not value:
        return ""
    return f"{value} {row.get('unit', '')}".strip()


def limit_text(row, entry):
    unit = row.get("unit", "")
    return entry["Limit"] if not unit else f"{entry['Limit']} {unit}"


def list_table(headings, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [headings] + lines:
        text.append("   * - " + cells[0])
        text.extend("     - " + cell for cell in cells[1:])
    return "\n".join(text)


def rows_table(rows, basis=None):
    """Rows with their limit and worst figure, and with their basis where one is given."""
    lines = []
    for row in rows:
        entry = row["entry"]
        line = [
            row["description"][0].upper() + row["description"][1:],
            limit_text(row, entry),
            with_unit(entry["Worst"], row),
            entry["Where"],
            row["shown"],
            status(entry),
        ]
        if basis is not None:
            if row["name"] not in basis:
                raise ValueError(f"row {row['name']} has no basis")
            line.append(basis[row["name"]])
        lines.append(line)
    headings = ["Row", "Limit", "Worst", "Where", "Shown by", "Status"]
    return list_table(headings + ["Basis"] * (basis is not None), lines)


def table_of(path, name):
    """One table of a TOML file, by row name."""
    data = tomllib.loads(Path(path).read_text())
    if name not in data:
        raise ValueError(f"{path}: no [{name}] table")
    return data[name]


def bases(path):
    """Basis of each of the design's own rows, by row name."""
    return table_of(path, "basis")


def with_conditions(rows, path):
    """Rows with the conditions that their testbenches set and their configurations do not name."""
    notes = table_of(path, "conditions")
    unknown = set(notes) - {row["name"] for row in rows}
    if unknown:
        raise ValueError(f"{path}: no row named {', '.join(sorted(unknown))}")
    return [dict(row, condition=notes[row["name"]]) if row["name"] in notes else row for row in rows]


def deck_log(spec, bench, folder):
    """The log of a deck bench's one run under a signoff run's spec folder."""
    log = Path(spec, bench, folder, "run.log")
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no such run")
    return log


def light_table(spec):
    lines = []
    for load in LIGHT_LOADS:
        log = deck_log(spec, "light", f"typical_iload_{load}_vdd_3.3")
        efficiency, period, share = (printed(log, name) for name in ("efficiency_pct", "grant_period_us", "sampled_share"))
        lines.append([load.replace("u", " uA"), f"{efficiency:.1f}%", f"{period:.2f} us", f"{100 * share:.1f}%"])
    return list_table(["Load", "Efficiency", "Grant period", "Sampled clocks"], lines)


def idle_table(spec):
    log = deck_log(spec, "idle", "typical")
    lines = [[block, rail, f"{printed(log, name):.2f}"] for block, rail, name in IDLE_FIGURES]
    lines.append(["all analog blocks", "VIN and VDD18", f"{printed(log, 'power_uw'):.2f}"])
    return list_table(["Block", "Rail", "Power (uW)"], lines)


def controller_table(log):
    lines = [["routing violations", "detailed router", f"{printed(log, 'route_violations'):.0f}"]]
    for name, text in CONTROLLER_FIGURES:
        for library, corner in TIMING_LIBRARIES:
            lines.append([text, library, f"{printed(log, f'{name}_{corner}_ns'):.3f} ns"])
    lines.append(["power, no load", "tt_025C_1v80", f"{printed(log, 'idle_power_uw'):.2f} uW"])
    lines.append(["power, soft start", "tt_025C_1v80", f"{printed(log, 'soft_start_power_uw'):.2f} uW"])
    return list_table(["Figure", "Corner or source", "Value"], lines)


def misses(rows):
    lines = []
    for row in rows:
        word = status(row["entry"])
        if word in ("met", "measured"):
            continue
        figure = best(row, row["entry"])
        lines.append([
            row["name"],
            limit_text(row, row["entry"]),
            with_unit(row["entry"]["Worst"], row),
            "" if figure is None else with_unit(figure, row),
            f"{word} (stretch)" if row.get("stretch") else word,
        ])
    if not lines:
        return "Every row of the run is met."
    return list_table(["Row", "Limit", "Worst", "Best over the corners", "Status"], lines)


def pending(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise ValueError(f"{path}: row {key} has no reason")
        lines.append([f"``{key}``", reason.strip()])
    return list_table(["Pending row", "Reason"], lines)


def mim_area(path):
    """Drawn MIM area of a netlist in um2, from each cap_mim_m3_1 line's w, l and m."""
    area = 0.0
    for line in logical_lines(path):
        if line[0].lower() != "x" or MIM not in line.split():
            continue
        sizes = dict(re.findall(r"\b([wlm])\s*=\s*([0-9.eE+-]+)", line))
        if not {"w", "l"} <= set(sizes):
            raise ValueError(f"MIM unit without w and l: {line}")
        area += float(sizes["w"]) * float(sizes["l"]) * float(sizes.get("m", 1))
    return area


def mim_table(blocks):
    lines = []
    total = 0.0
    for path in blocks:
        area = mim_area(path)
        if area:
            lines.append([Path(path).stem, f"{area / 1e6:.3f}"])
            total += area
    lines.append(["all blocks", f"{total / 1e6:.3f}"])
    return list_table(["Block", "MIM area (mm2)"], lines)


def printed(log, name):
    """A figure that a bench printed as 'name = number' in its log."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", Path(log).read_text(), re.M)
    if len(values) != 1:
        raise ValueError(f"{log}: {name} printed {len(values)} times")
    return float(values[0])


def bench_log(spec, bench, folder="*"):
    """The log of a command bench's one run under a signoff run's spec folder."""
    logs = sorted(Path(spec, bench).glob(f"{folder}/command.log"))
    if len(logs) != 1:
        raise ValueError(f"{spec}/{bench}: {len(logs)} runs where one was expected")
    return logs[0]


def model_table(spec):
    lines = []
    for corner in CORNERS:
        # the light-load runs at typical sit beside the 1 mA one under their iload
        log = bench_log(spec, "model", f"{corner}_vdd_*")
        model, transistors, error = (printed(log, name) for name in MODEL_FIGURES)
        lines.append([corner, f"{model:.2f}%", f"{transistors:.2f}%", f"{error:.2f}"])
    return list_table(["Corner", "Model", "Transistors", "Difference (points)"], lines)


def read_values(path):
    """signoff's spec/values.csv, as each row's list of (where, value)."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise ValueError(f"{path}: not a signoff values file")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        cells = line.split(",")
        if len(cells) < 3:
            raise ValueError(f"{path}:{number}: {len(cells)} cells")
        try:
            value = float(cells[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: {cells[2]!r} is no number") from None
        values.setdefault(cells[0], []).append((cells[1], value))
    return values


def spread(entries):
    """Least, typical and greatest figure: typical is the typical corner's, or the median of its
    samples or conditions where it has several."""
    if not entries:
        raise ValueError("a row with no figures")
    numbers = [value for _, value in entries]
    typical = sorted(value for where, value in entries if where.split()[0] == "typical")
    middle = None
    if typical:
        half = len(typical) // 2
        middle = typical[half] if len(typical) % 2 else (typical[half - 1] + typical[half]) / 2
    return min(numbers), middle, max(numbers)


def number(value):
    if value is None:
        return ""
    if value != 0 and abs(value) < 0.01:
        return f"{value:.2g}"
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:,.0f}"


def conditions(row):
    parts = []
    for name, value in row.get("at", {}).items():
        values = value if isinstance(value, list) else [value]
        parts.append(f"{name} " + ", ".join(str(item) for item in values))
    if "condition" in row:
        parts.append(row["condition"])
    if "samples" in row:
        parts.append(f"{row['samples']} seeds")
    corners = row.get("corners")
    if corners and set(corners) != set(CORNERS):
        parts.append(" and ".join(corners) + " only")
    return "; ".join(parts)


def figures_table(rows, values):
    """Each row's least, typical and greatest figure over its corners, samples and conditions."""
    lines = []
    for row in rows:
        if row["name"] not in values[row["config"]]:
            raise ValueError(f"row {row['name']} has no figures in the run of {row['config']}")
        least, typical, greatest = spread(values[row["config"]][row["name"]])
        word = status(row["entry"])
        alone = "block alone" if row["config"] != "kolra" else ""
        lines.append([
            row["description"][0].upper() + row["description"][1:],
            "; ".join(part for part in (alone, conditions(row)) if part),
            number(least),
            number(typical),
            number(greatest),
            limit_text(row, row["entry"]),
            row["shown"],
            f"{word} (stretch)" if row.get("stretch") else word,
        ])
    return list_table(["Row", "Conditions", "Min", "Typ", "Max", "Limit", "Shown by", "Status"], lines)


def budget_table(rows, basis):
    lines = []
    for row in rows:
        if row["name"] not in basis:
            raise ValueError(f"row {row['name']} has no basis")
        lines.append([f"``{row['name']}``", limit_text(row, row["entry"]), basis[row["name"]]])
    return list_table(["Row", "Limit", "Basis"], lines)


def layout_text(report, cell):
    """The drawn block's size and its DRC and LVS verdicts in its own configuration."""
    data = json.loads(Path(report).read_text())
    figures = data["figures"]
    area, wiring = f"{cell}.area_um2", f"{cell}.wiring_fF"
    if area not in figures or wiring not in figures:
        raise ValueError(f"{report}: no area or wiring figure for {cell}")
    checks = data["checks"]
    verdicts = {}
    for check in ("drc", "lvs"):
        if check not in checks:
            raise ValueError(f"{report}: no {check} check")
        verdicts[check] = checks[check]["status"]
    return (f"The drawn {cell} measures {figures[area]:,.0f} um2 (bounding box) and carries "
            f"{figures[wiring]:.0f} fF of extracted wiring capacitance. In its own configuration "
            f"DRC reads {verdicts['drc']} and LVS {verdicts['lvs']} ({data['verdict'].lower()} verdict "
            f"for the configuration).")


def readme_table(rows, label):
    lines = [
        f"Generated by `make datasheet` from {label}; the datasheet (`doc/datasheet.rst`) gives every",
        "row at each corner, and the figures are not copied anywhere else.",
        "",
        "| Row | Limit | Worst | Where | Shown by | Status |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        entry = row["entry"]
        word = status(entry)
        lines.append("| " + " | ".join([
            row["description"],
            limit_text(row, entry),
            with_unit(entry["Worst"], row),
            entry["Where"],
            row["shown"],
            f"{word} (stretch)" if row.get("stretch") else word,
        ]) + " |")
    return "\n".join(lines)


def replace_between(text, start, end, body):
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise ValueError(f"the markers {start} and {end} must each stand once, in order")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return f"{head}{start}\n{body}\n{end}{tail}"


README_START = "<!-- results: generated by make datasheet, do not edit -->"
README_END = "<!-- end of results -->"
SECTIONS = ("supply", "power_stage", "clock_gen", "comparator", "divider", "ldo", "controller", "model")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--template", default="datasheet/template.rst")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--bases", default="datasheet/budgets.toml")
    parser.add_argument("--conditions", default="datasheet/conditions.toml")
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    arguments = parser.parse_args(argv)
    runs = Path(arguments.runs)

    # the whole supply first, then each drawn block alone
    configs = sorted(
        (path for path in Path("signoff").glob("*.toml") if not path.name.endswith(".limits.toml")),
        key=lambda path: (path.stem != "kolra", path.stem),
    )
    drawn = set().union(*(drawn_cells(config) for config in configs))
    rows, values, layouts = [], {}, {}
    for config in configs:
        name = config.stem
        table = read_table(runs / name / "spec/table.md")
        rows.extend(judged(rows_of(config), table, drawn_cells(config), drawn, name))
        values[name] = read_values(runs / name / "spec/values.csv")
        if name != "kolra":
            for cell in drawn_cells(config):
                layouts[cell] = layout_text(runs / name / "report.json", cell)

    rows = with_conditions(rows, arguments.conditions)
    figures = [row for row in rows if not row["figure"].endswith(".area_um2")]
    kolra = [row for row in figures if row["config"] == "kolra"]
    values_of = {
        "label": arguments.label,
        "summary": rows_table([row for row in kolra if row["locked"] and not row.get("stretch")]),
        "stretch": rows_table([row for row in figures if row.get("stretch")]),
        "budgets": budget_table([row for row in figures if not row["locked"]], bases(arguments.bases)),
        "mim": mim_table(sorted(Path("blocks").glob("*.sp"))),
        "misses": misses(figures),
        "pending": pending("signoff/pending"),
        "model": model_table(runs / "kolra/spec"),
        "light": light_table(runs / "kolra/spec"),
        "idle": idle_table(runs / "kolra/spec"),
        "controller": controller_table(bench_log(runs / "kolra/spec", "flow")),
    }
    for section in SECTIONS:
        values_of[f"{section}_figures"] = figures_table([row for row in figures if block_of(row) == section], values)
    for cell in ("comparator", "divider", "ldo"):
        if cell not in layouts:
            raise ValueError(f"no configuration of its own draws {cell}")
        values_of[f"{cell}_layout"] = layouts[cell]
    text = Template(Path(arguments.template).read_text()).substitute(values_of)
    Path(arguments.out).write_text(text)

    summary = [row for row in kolra if row["locked"]]
    readme = Path(arguments.readme)
    readme.write_text(replace_between(readme.read_text(), README_START, README_END, readme_table(summary, arguments.label)))


if __name__ == "__main__":
    main(sys.argv[1:])

import argparse
import re
import sys
import tomllib
from pathlib import Path
from string import Template

from netlist import logical_lines

SHOWN_BY = {
    "transistors": "transistors, comparator extracted",
    "schematic": "schematic",
    "extracted layout": "extracted layout",
}
BENCH_SHOWN_BY = {
    "model": "model against transistors",
    "logic": "RTL and netlist in Icarus",
    "flow": "routed netlist in OpenSTA",
    "comparator": "drawn layout",
}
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
    match = PARENTHESIS.match(row["about"])
    if match and match.group(2) in SHOWN_BY:
        return match.group(1), SHOWN_BY[match.group(2)]
    bench = row["figure"].split(".")[0]
    if bench not in BENCH_SHOWN_BY:
        raise ValueError(f"row {row['name']}: no way to tell what shows it")
    return row["about"], BENCH_SHOWN_BY[bench]


def best(row, entry):
    """Best figure over the corners: the least under a max, the greatest over a min."""
    if "max" in row and "min" in row:
        return None
    return entry["Least"] if "max" in row else entry["Greatest"]


def judged(rows, table):
    by_about = {entry["Row"]: entry for entry in table}
    result = []
    for row in rows:
        if row["about"] not in by_about:
            raise ValueError(f"row {row['name']} is missing from the run's table")
        entry = by_about[row["about"]]
        description, shown = split_about(row)
        result.append(dict(row, entry=entry, description=description, shown=shown))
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


def bases(path):
    """Basis of each of the design's own rows, by row name."""
    data = tomllib.loads(Path(path).read_text())
    if "basis" not in data:
        raise ValueError(f"{path}: no [basis] table")
    return data["basis"]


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
    """Drawn MIM area of a netlist in um2, from each cap_mim_m3_1 unit's w and l."""
    area = 0.0
    for line in logical_lines(path):
        if line[0].lower() != "x" or MIM not in line.split():
            continue
        sizes = dict(re.findall(r"\b([wl])\s*=\s*([0-9.eE+-]+)", line))
        if set(sizes) != {"w", "l"}:
            raise ValueError(f"MIM unit without w and l: {line}")
        area += float(sizes["w"]) * float(sizes["l"])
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


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--template", default="datasheet/template.rst")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--runs", default="build/signoff")
    parser.add_argument("--bases", default="datasheet/budgets.toml")
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    arguments = parser.parse_args(argv)
    runs = Path(arguments.runs)

    kolra = judged(rows_of("signoff/kolra.toml"), read_table(runs / "kolra/spec/table.md"))
    comparator = judged(rows_of("signoff/comparator.toml"), read_table(runs / "comparator/spec/table.md"))
    area = next(row for row in comparator if row["figure"] == "comparator.area_um2")

    values = {
        "label": arguments.label,
        "binding": rows_table([row for row in kolra if row["locked"] and not row.get("stretch")]),
        "stretch": rows_table([row for row in kolra if row.get("stretch")]),
        "budgets": rows_table([row for row in kolra if not row["locked"]], bases(arguments.bases)),
        "comparator": rows_table([row for row in comparator if row["figure"] != "comparator.area_um2"]),
        "comparator_area": f"{float(area['entry']['Worst']):,.0f}",
        "mim": mim_table(sorted(Path("blocks").glob("*.sp"))),
        "misses": misses(kolra + comparator),
        "pending": pending("signoff/pending"),
        "model": model_table(runs / "kolra/spec"),
        "light": light_table(runs / "kolra/spec"),
        "idle": idle_table(runs / "kolra/spec"),
        "controller": controller_table(bench_log(runs / "kolra/spec", "flow")),
    }
    text = Template(Path(arguments.template).read_text()).substitute(values)
    Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])

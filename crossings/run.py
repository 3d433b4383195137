import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/kolra.toml"

# each block's shortest benches and the figures reported from them
BENCHES = {
    "switch_ron": ("power_stage", ["s1_ohm", "s2_ohm", "s4_ohm"]),
    "stage": ("power_stage", ["rout_ohm", "energy_pj"]),
    "clock_gen": ("clock_gen", ["dead_time_ns", "energy_pj"]),
    "vdd18_sense": ("clock_gen", ["sense_threshold_v", "idle_threshold_v"]),
    "divider_ratio": ("divider", ["ratio_dc", "ratio_error_pct", "current_ua"]),
    "comparator_speed": ("comparator", ["decision_ns", "power_uw"]),
    "ldo_loop": ("ldo", ["phase_margin_deg", "unity_gain_mhz"]),
    "ldo_psrr": ("ldo", ["psrr_10k_db", "psrr_1m_db", "dropout_mv"]),
}

FIGURE_LINE = re.compile(r"^(\w+) (\w+)((?: [\w.]+=[^\s:,]+)*): (.+)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


def parse_figures(line):
    match = FIGURE_LINE.match(line)
    if not match:
        raise ValueError(f"not a figure line: {line!r}")
    bench, corner, condition, body = match.groups()
    figures = {}
    for item in body.split(", "):
        pair = PAIR.match(item.strip())
        if not pair:
            raise ValueError(f"garbled figure {item!r} in {line!r}")
        name, text = pair.groups()
        if ".." in text:
            figures[name] = text
            continue
        try:
            figures[name] = float(text)
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {text!r}") from None
    return bench, corner, condition.strip(), figures


def parse_output(text, bench, wanted):
    runs = []
    rows = []
    for line in text.splitlines():
        if line.startswith(f"{bench} "):
            name, corner, condition, figures = parse_figures(line)
            missing = [figure for figure in wanted if figure not in figures]
            if missing:
                raise ValueError(f"{bench} {corner} {condition}: {', '.join(missing)} not printed")
            runs.append((corner, condition, figures))
        elif line.startswith("row "):
            rows.append(line.strip())
    if not runs:
        raise ValueError(f"{bench}: no figures printed")
    return runs, rows


def corners():
    return tomllib.loads((ROOT / CONFIG).read_text())["corner"]


def simulate(bench, names, jobs):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(names), "-j", str(jobs),
               "--out", f"build/crossings/{bench}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / "build" / "crossings" / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout + result.stderr)
    return " ".join(command), result.returncode, result.stdout + result.stderr


def missed(rows):
    return [row for row in rows if row.split(",")[1].strip().startswith("missed")]


def number(value):
    if isinstance(value, str):
        return value
    return f"{value:.4g}"


def table(runs, wanted):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Crossing"]
    lines += [f"     - {figure}" for figure in wanted]
    for corner, condition, figures in runs:
        lines.append(f"   * - {corner} {condition}".rstrip())
        lines += [f"     - {number(figures[figure])}" for figure in wanted]
    return lines


def render(crossing_corners, results):
    out = [
        "Crossings",
        "=========",
        "",
        "This file is written by ``make crossings`` (``crossings/run.py``), so edit the script",
        "rather than the file. Each block's shortest benches were run once, outside",
        "CI, at the crossings of the specification's ranges below, on the schematics and on the",
        "extracted comparator. The corner names are those of",
        "``crossings/kolra.toml``, and each table names the command that made it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - VIN (V)",
        "     - VDD18 (V)",
        "     - Temperature (C)",
        "     - Resistors",
        "     - Capacitors",
    ]
    for corner in crossing_corners:
        out += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['vdd']}",
                f"     - {corner['params']['vdd18']}", f"     - {corner['temp']}",
                f"     - {corner['res']}", f"     - {corner['cap']}"]
    failed = []
    for bench, (block, wanted) in BENCHES.items():
        command, status, runs, rows, error = results[bench]
        title = f"{bench} ({block})"
        out += ["", title, "-" * len(title), "", f"``{command}``", ""]
        if error:
            failed.append(bench)
            out += [f"The run failed (exit {status}): {error}", ""]
            continue
        out += table(runs, wanted)
        if rows:
            out += ["", "Rows of ``signoff/kolra.toml`` on these figures, as signoff printed them:", ""]
            out += [f"- {row}" for row in rows]
    misses = [row for bench in BENCHES for row in missed(results[bench][3])]
    out += ["", "Rows missed at the crossings", "----------------------------", ""]
    out += [f"- {row}" for row in misses] if misses else ["None."]
    out += ["", "Failed runs", "-----------", ""]
    if failed:
        out += [f"- ``{bench}``" for bench in failed]
    else:
        out.append("None.")
    return "\n".join(out) + "\n", failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", default="doc/crossings.rst")
    arguments = parser.parse_args()

    crossing_corners = corners()
    names = [corner["name"] for corner in crossing_corners]
    results = {}
    for bench, (block, wanted) in BENCHES.items():
        command, status, text = simulate(bench, names, arguments.jobs)
        runs, rows, error = [], [], None
        try:
            runs, rows = parse_output(text, bench, wanted)
        except ValueError as problem:
            error = str(problem)
        if status != 0 and error is None and not missed(rows):
            error = "signoff sim exited with a failure and no missed row, see build/crossings/" + bench + ".log"
        results[bench] = (command, status, runs, rows, error)
        print(f"{bench}: {'failed, ' + error if error else 'done'}", flush=True)

    text, failed = render(crossing_corners, results)
    (ROOT / arguments.output).write_text(text)
    if failed:
        sys.exit(f"failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import GATE_DEFINES, cell_models, compile_image, guarded, simulate, synthesise  # noqa: E402

RTL = ROOT / "rtl" / "burst_ctrl.sv"
# the RTL instantiates the kit's clock gates, and its own registers have no delay
RTL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]

BENCHES = {
    "check": ("burst_ctrl_tb", ["failures", "checks"]),
    "reset": ("burst_ctrl_reset_tb", ["reset_unknowns", "reset_samples"]),
}
SOURCES = {
    "check": ROOT / "benches" / "burst_ctrl_tb.sv",
    "reset": ROOT / "benches" / "burst_ctrl_reset_tb.sv",
}

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FINISHED = re.compile(r"\$finish called at \d+")


def parse(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the simulation printed no {', '.join(missing)}")
    if not FINISHED.search(text):
        raise ValueError("the simulation did not reach its end")
    return found


def totals(results):
    summed = ["failures", "checks", "reset_unknowns"]
    total = dict.fromkeys(summed, 0)
    for view, figures in results.items():
        if figures["checks"] == 0 or figures["reset_samples"] == 0:
            raise ValueError(f"the {view} made no checks")
        for name in summed:
            total[name] += figures[name]
        total[f"{view}_failures"] = figures["failures"]
        total[f"{view}_reset_unknowns"] = figures["reset_unknowns"]
    return total


def views(work):
    netlist = synthesise(work / "synth")
    return {
        "rtl": ([*cell_models(), RTL], RTL_DEFINES),
        "netlist": ([*cell_models(), netlist], GATE_DEFINES),
    }


def run(work):
    work.mkdir(parents=True, exist_ok=True)
    results = {}
    for view, (design, defines) in views(work).items():
        results[view] = {}
        for bench, (top, names) in BENCHES.items():
            image = work / f"{view}_{bench}"
            compile_image(image, top, [SOURCES[bench], *design], defines)
            results[view].update(parse(simulate(image, work / f"{view}_{bench}.log"), names))
    return totals(results)


def cosimulation_image(out):
    out = Path(out).resolve()
    netlist = synthesise(out.parent / "synth")
    compile_image(out, "burst_ctrl", [*cell_models(), netlist], GATE_DEFINES)


def main():
    parser = argparse.ArgumentParser(description="controller testbench and reset test, on the RTL and the netlist")
    parser.add_argument("work", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--image", action="store_true",
                        help="build the co-simulation image WORK from the synthesised netlist instead")
    args = parser.parse_args()
    if not args.work:
        parser.error("give a work folder, or run under signoff with SIGNOFF_DIR set")
    if args.image:
        return guarded("logic", lambda: cosimulation_image(args.work))
    return guarded("logic", lambda: run(Path(args.work).resolve()))


if __name__ == "__main__":
    sys.exit(main())

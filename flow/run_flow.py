import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
POWER = ROOT / "flow" / "power.tcl"
IDLE_BENCH = ROOT / "benches" / "burst_ctrl_idle_tb.sv"
IDLE_SCOPE = "burst_ctrl_idle_tb/dut"
RESULTS = Path("results") / "sky130hd" / "burst_ctrl" / "base"
LOGS = Path("logs") / "sky130hd" / "burst_ctrl" / "base"
CORES = 2

# slack at both ends of the kit's range, power at the typical library
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
TIMED = ["slow", "fast"]
# switching activity from the idle testbench on the routed netlist
WINDOWS = ["idle", "soft_start"]

# the kit's functional models, with a short clock-to-output delay so that no flop races its neighbour
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]

DECIMAL = re.compile(r"-?\d+(\.\d+)?(e[-+]?\d+)?")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
CLOCKED_SLACK = re.compile(r"^clocked slack (max|min) (\S+)$", re.M)
EN_MARGIN = re.compile(r"^en margin (\S+)$", re.M)
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.$", re.M)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", re.M)
FINISHED = re.compile(r"\$finish called at \d+")


def route_violations(log):
    counts = ROUTE_VIOLATIONS.findall(log)
    if not counts:
        raise ValueError("the detailed router's log has no count of violations")
    return int(counts[-1])


def number(text, what):
    if not DECIMAL.fullmatch(text):
        raise ValueError(f"{what} is not a number: {text!r}")
    return float(text)


def total_power(log):
    power = POWER_TOTAL.findall(log)
    if len(power) != 1:
        raise ValueError("the session printed no single power total")
    return number(power[0][3], "total power")


def corner_figures(log):
    slacks = {}
    for side, value in CLOCKED_SLACK.findall(log):
        if side in slacks:
            raise ValueError(f"two clocked {side} slacks in one session")
        slacks[side] = number(value, f"clocked {side} slack")
    for side in ("max", "min"):
        if side not in slacks:
            raise ValueError(f"the session printed no clocked {side} slack")
    margins = EN_MARGIN.findall(log)
    if len(margins) != 1:
        raise ValueError("the session printed no single margin on en")
    return {
        "setup_ns": slacks["max"],
        "hold_ns": slacks["min"],
        "en_margin_ns": number(margins[0], "margin on en"),
        "power_w": total_power(log),
    }


def activity_power(log):
    annotated = ANNOTATED.findall(log)
    if len(annotated) != 1:
        raise ValueError("the session read no single VCD")
    if int(annotated[0]) == 0:
        raise ValueError("the VCD annotated no pin of the design")
    return total_power(log)


def figures(route_log, corner_logs, power_logs):
    missing = [corner for corner in CORNERS if corner not in corner_logs]
    missing += [window for window in WINDOWS if window not in power_logs]
    if missing:
        raise ValueError(f"no session for {', '.join(missing)}")
    corners = {corner: corner_figures(log) for corner, log in corner_logs.items()}
    result = {"route_violations": route_violations(route_log)}
    result["setup_slack_ns"] = min(corners[corner]["setup_ns"] for corner in TIMED)
    result["hold_slack_ns"] = min(corners[corner]["hold_ns"] for corner in TIMED)
    result["en_max_delay_margin_ns"] = min(corners[corner]["en_margin_ns"] for corner in TIMED)
    for corner in TIMED:
        result[f"setup_slack_{corner}_ns"] = corners[corner]["setup_ns"]
        result[f"hold_slack_{corner}_ns"] = corners[corner]["hold_ns"]
        result[f"en_max_delay_margin_{corner}_ns"] = corners[corner]["en_margin_ns"]
    result["controller_power_uw"] = 1e6 * corners["typical"]["power_w"]
    for window in WINDOWS:
        result[f"{window}_power_uw"] = 1e6 * activity_power(power_logs[window])
    return result


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def environment():
    # a caller's make (make test runs signoff under -j) would hand the stock flow its job server,
    # and the flow's own make then loses the order of its floorplan steps
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES")}

    # abc hangs on a long TMPDIR with no usable terminal
    env["TMPDIR"] = "/tmp"
    env.setdefault("TERM", "xterm")
    return env


def stock_flow(work, target, log):
    command = ["make", "-f", f"{setting('FLOW_HOME')}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", target]
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=ROOT, env=environment(), stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError(f"the stock flow stopped at '{target}', see {log}")


def synthesise(out):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    stock_flow(out / "orfs", "synth", out / "synth.log")
    return out / "orfs" / RESULTS / "1_2_yosys.v"


def cell_models():
    kit = Path(setting("PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]


def compile_image(out, top, sources, defines=()):
    command = ["iverilog", "-g2012", *defines, "-s", top, "-o", str(out), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed for {top}:\n{done.stdout}{done.stderr}")


def simulate(image, log, arguments=()):
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"vvp failed on {image.name}, see {log}")
    return done.stdout


def openroad_session(out, script, name, lib, **settings):
    env = environment()
    env.update(KOLRA_SDC=str(SDC), KOLRA_RESULTS=str(out / "orfs" / RESULTS),
               KOLRA_LIB=f"{setting('PDK_ROOT')}/sky130A/libs.ref/sky130_fd_sc_hd/lib/{lib}", **settings)
    log = out / f"{name}.log"
    with open(log, "w") as text:
        done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=out, env=env,
                              stdout=text, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError(f"the session {name} failed, see {log}")
    return log.read_text()


def activity(out, netlist):
    image = out / "idle_tb"
    compile_image(image, "burst_ctrl_idle_tb", [*cell_models(), netlist, IDLE_BENCH], GATE_DEFINES)
    dumps = {}
    for window in WINDOWS:
        dumps[window] = out / f"{window}.vcd"
        text = simulate(image, out / f"{window}_sim.log", [f"+vcd={dumps[window]}", f"+window={window}"])
        if f"window = {window}" not in text or not FINISHED.search(text):
            raise RuntimeError(f"the {window} window did not reach its end, see {out / f'{window}_sim.log'}")
    return dumps


def harden(out):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    stock_flow(out / "orfs", "finish", out / "flow.log")
    route_log = (out / "orfs" / LOGS / "5_2_route.log").read_text()
    corner_logs = {corner: openroad_session(out, TIMING, f"timing_{corner}", lib, KOLRA_CORNER=corner)
                   for corner, lib in CORNERS.items()}
    dumps = activity(out, out / "orfs" / RESULTS / "6_final.v")
    power_logs = {window: openroad_session(out, POWER, f"power_{window}", CORNERS["typical"],
                                           KOLRA_WINDOW=window, KOLRA_VCD=str(dump), KOLRA_SCOPE=IDLE_SCOPE)
                  for window, dump in dumps.items()}
    return figures(route_log, corner_logs, power_logs)


def guarded(name, action):
    try:
        result = action()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in (result or {}).items():
        print(f"{figure} = {value if isinstance(value, int) else format(value, '.6g')}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="burst controller through the stock OpenROAD flow")
    parser.add_argument("out", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--synth", action="store_true", help="synthesis only, prints the netlist's path")
    args = parser.parse_args()
    if not args.out:
        parser.error("give a work folder, or run under signoff with SIGNOFF_DIR set")
    if args.synth:
        return guarded("flow", lambda: print(synthesise(args.out)))
    return guarded("flow", lambda: harden(args.out))


if __name__ == "__main__":
    sys.exit(main())

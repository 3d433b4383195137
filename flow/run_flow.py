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

DECIMAL = re.compile(r"-?\d+(\.\d+)?(e[-+]?\d+)?")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", re.M)


def route_violations(log):
    counts = ROUTE_VIOLATIONS.findall(log)
    if not counts:
        raise ValueError("the detailed router's log has no count of violations")
    return int(counts[-1])


def number(text, what):
    if not DECIMAL.fullmatch(text):
        raise ValueError(f"{what} is not a number: {text!r}")
    return float(text)


def corner_figures(log):
    slacks = {}
    for side, value in WORST_SLACK.findall(log):
        if side in slacks:
            raise ValueError(f"two worst {side} slacks in one session")
        slacks[side] = number(value, f"worst {side} slack")
    for side in ("max", "min"):
        if side not in slacks:
            raise ValueError(f"the session printed no worst {side} slack")
    power = POWER_TOTAL.findall(log)
    if len(power) != 1:
        raise ValueError("the session printed no single power total")
    return {
        "setup_ns": slacks["max"],
        "hold_ns": slacks["min"],
        "power_w": number(power[0][3], "total power"),
    }


def figures(route_log, corner_logs):
    missing = [corner for corner in CORNERS if corner not in corner_logs]
    if missing:
        raise ValueError(f"no timing session for {', '.join(missing)}")
    corners = {corner: corner_figures(log) for corner, log in corner_logs.items()}
    result = {"route_violations": route_violations(route_log)}
    result["setup_slack_ns"] = min(corners[corner]["setup_ns"] for corner in TIMED)
    result["hold_slack_ns"] = min(corners[corner]["hold_ns"] for corner in TIMED)
    for corner in TIMED:
        result[f"setup_slack_{corner}_ns"] = corners[corner]["setup_ns"]
        result[f"hold_slack_{corner}_ns"] = corners[corner]["hold_ns"]
    result["controller_power_uw"] = 1e6 * corners["typical"]["power_w"]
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


def timing_session(out, corner):
    env = environment()
    env.update(KOLRA_CORNER=corner, KOLRA_SDC=str(SDC), KOLRA_RESULTS=str(out / "orfs" / RESULTS),
               KOLRA_LIB=f"{setting('PDK_ROOT')}/sky130A/libs.ref/sky130_fd_sc_hd/lib/{CORNERS[corner]}")
    log = out / f"timing_{corner}.log"
    with open(log, "w") as text:
        done = subprocess.run(["openroad", "-no_init", "-exit", str(TIMING)], cwd=out, env=env,
                              stdout=text, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError(f"the timing session at {corner} failed, see {log}")
    return log.read_text()


def harden(out):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    stock_flow(out / "orfs", "finish", out / "flow.log")
    route_log = (out / "orfs" / LOGS / "5_2_route.log").read_text()
    corner_logs = {corner: timing_session(out, corner) for corner in CORNERS}
    return figures(route_log, corner_logs)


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

import os
import sys
import time
from pathlib import Path

from . import chain, parameters, spice

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
BLOCKS = ["stage", "grant", "comparator", "ldo"]
# at 3.0 V the stage is granted every clock and the steady deck's latency measures find no request
STEADY_MAY_FAIL = ("asked", "served")
SUFFIXES = {"V": "v", "ohm": "ohm", "pF": "pf", "pJ": "pj", "ns": "ns", "mV": "mv", "uA": "ua",
            "uW": "uw", "dB": "db", "MHz": "mhz", "deg": "deg"}


def block_values(printed):
    """Parameters as the decks print them, NAME_UNIT, under their own names."""
    values = {}
    for name, (unit, _) in parameters.UNITS.items():
        key = f"{name}_{SUFFIXES[unit]}"
        if key in printed:
            values[name] = printed[key]
    return values


def whole_circuit(header, netlist, folder):
    text = spice.assemble(ROOT / "benches" / "steady.sp", header, netlist, ROOT)
    text += "\n" + (DECKS / "window.inc").read_text()
    return spice.start(text, folder, "whole")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vin, vdd18 = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD18"])
    began = time.monotonic()

    # the whole circuit runs beside the blocks
    whole = whole_circuit(header, netlist, folder)
    try:
        figures = compare(whole, folder, header, netlist, corner, vin, vdd18, began)
    finally:
        if whole.poll() is None:
            whole.kill()
            whole.wait()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def compare(whole, folder, header, netlist, corner, vin, vdd18, began):

    # blocks
    values = {"vin": vin, "vdd18": vdd18}
    tables = {}
    for name in BLOCKS:
        text = spice.assemble(DECKS / f"{name}.sp", header, netlist, ROOT)
        log = spice.finish(spice.start(text, folder, name))
        printed = spice.figures(log)
        values.update(block_values(printed))
        printed_tables = spice.tables(log)
        for table, units in parameters.TABLES.items():
            key = f"{table}_{SUFFIXES[units[-1]]}"
            if key in printed_tables:
                tables[table] = printed_tables[key]
        if name == "grant":
            held_charge = printed["held_grant_charge_pc"]
    missing = [name for name in parameters.UNITS if name not in values]
    missing += [name for name in parameters.TABLES if name not in tables]
    if missing:
        raise spice.SimulationError(f"the block decks printed no {', '.join(missing)}")

    # parameter file, then the model from it alone
    path = folder / "parameters.json"
    parameters.write(path, corner, values, tables, run=os.path.relpath(folder, ROOT))
    model = parameters.read(path)
    si = model["values"]
    ldo = chain.Ldo(model["tables"])
    operation = chain.operate(si, ldo, 1e-3, vin, vdd18)
    blocks_s = time.monotonic() - began

    # transistors
    measured = spice.figures(spice.finish(whole, STEADY_MAY_FAIL))
    transistor = measured["transistor_efficiency_pct"]
    if abs(measured["transistor_load_ma"] - 1) > 0.01:
        raise spice.SimulationError(f"the whole circuit carried {measured['transistor_load_ma']} mA")

    efficiency = 100 * operation.efficiency
    share = chain.settled_share(si["phase1_conduction"], si["r_phase1"], si["cfly"], si["cmid"])
    figures = {
        "efficiency_error_pts": abs(efficiency - transistor),
        "model_efficiency_pct": efficiency,
        "transistor_efficiency_pct": transistor,
        "model_grant_rate_mhz": 1e-6 * operation.rate,
        "transistor_grant_rate_mhz": measured["transistor_grant_rate_mhz"],
        "model_vin_uw": 1e6 * operation.vin_power,
        "transistor_vin_uw": measured["transistor_vin_uw"],
        "model_vdd18_uw": 1e6 * operation.vdd18_power,
        "transistor_vdd18_uw": measured["transistor_vdd18_uw"],
        "model_vmid_mean_v": operation.cycle.mean,
        "transistor_vmid_mean_v": measured["transistor_vmid_mean_v"],
        "model_vmid_trough_v": operation.cycle.trough,
        "transistor_vmid_trough_v": measured["transistor_vmid_trough_v"],
        "model_headroom_v": operation.headroom,
        "model_rout_ohm": chain.output_resistance(si["cfly"], chain.CLOCK, si["r_phase1"], si["r_phase2"]),
        "model_phase1_share": share,
        "model_held_grant_charge_pc": 1e12 * (2 * chain.phase1_charge(vin, 1.42, si["cfly"], si["cmid"], share)
                                              - si["vmid_dip"] * si["cmid"]),
        "held_grant_charge_pc": held_charge,
        "model_vmid_current_ua": 1e6 * operation.vmid_current,
        "block_seconds": blocks_s,
        "bench_seconds": time.monotonic() - began,
    }
    return figures


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, parameters.ParameterError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

import os
import sys
import time
from pathlib import Path

from . import chain, controller, parameters, spice

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
BLOCKS = ["stage", "grant", "comparator", "ldo"]
# at 3.0 V the stage is granted every clock and the steady deck's latency measures find no request
STEADY_MAY_FAIL = ("asked", "served")
SUFFIXES = {"V": "v", "ohm": "ohm", "pF": "pf", "pJ": "pj", "pC": "pc", "ns": "ns", "mV": "mv", "uA": "ua",
            "uW": "uw", "dB": "db", "MHz": "mhz", "deg": "deg"}
LIGHT = ("efficiency_pct", "grant_period_us", "sampled_share", "load_ua", "vin_uw", "vdd18_uw")
# a grant deck window that ends before VMID settles leaves part of the last grants' charge uncounted
UNSETTLED_UV = 50


def block_values(printed):
    """Parameters as the decks print them, NAME_UNIT, under their own names."""
    values = {}
    for name, (unit, _) in parameters.UNITS.items():
        key = f"{name}_{SUFFIXES[unit]}"
        if key in printed:
            values[name] = printed[key]
    return values


def settled(printed):
    left = printed.get("unsettled_uv")
    if left is None:
        raise spice.SimulationError("the grant deck printed no unsettled_uv")
    if abs(left) > UNSETTLED_UV:
        raise spice.SimulationError(f"VMID is {left:.0f} uV from its level at the end of the grant window")


def blocks(folder, header, netlist, names=BLOCKS):
    """Printed figures and tables of the block decks, run one after another."""
    printed, tables = {}, {}
    for name in names:
        text = spice.assemble(DECKS / f"{name}.sp", header, netlist, ROOT)
        log = spice.finish(spice.start(text, folder, name))
        printed.update(spice.figures(log))
        tables.update(spice.tables(log))
    return printed, tables


def extract(folder, header, netlist, corner, vin, vdd18):
    """Every parameter from the block decks, written to the run's parameter file and read back."""
    printed, printed_tables = blocks(folder, header, netlist)
    settled(printed)
    values = {"vin": vin, "vdd18": vdd18, **block_values(printed)}
    tables = {name: printed_tables[name] for name in parameters.TABLES if name in printed_tables}
    missing = [name for name in parameters.UNITS if name not in values]
    missing += [name for name in parameters.TABLES if name not in tables]
    if missing:
        raise spice.SimulationError(f"the block decks printed no {', '.join(missing)}")
    path = Path(folder) / "parameters.json"
    parameters.write(path, corner, values, tables, run=os.path.relpath(folder, ROOT))
    return parameters.read(path)


def load_of(text):
    """A load given as a parameter, in amperes, with SPICE's scale suffixes."""
    scales = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    text = text.strip().lower()
    scale = scales.get(text[-1:], 1)
    value = spice.number(text[:-1] if text[-1:] in scales else text) * scale
    if not 0 < value <= 10e-3:
        raise ValueError(f"load {text!r} is outside 0 to 10 mA")
    return value


def whole_circuit(header, netlist, folder, light):
    if light:
        text = spice.assemble(ROOT / "benches" / "light.sp", header, netlist, ROOT, drop_params=("iload",))
    else:
        text = spice.assemble(ROOT / "benches" / "steady.sp", header, netlist, ROOT)
        text += "\n" + (DECKS / "window.inc").read_text()
    return spice.start(text, folder, "whole")


def transistors(whole, light, load):
    """The whole circuit's figures under the names the comparison uses."""
    if light:
        printed = spice.printed(spice.finish(whole), LIGHT)
        measured = {"efficiency_pct": printed["efficiency_pct"], "load": 1e-6 * printed["load_ua"],
                    "grant_rate_mhz": 1 / printed["grant_period_us"], "sampled_share": printed["sampled_share"],
                    "vin_uw": printed["vin_uw"], "vdd18_uw": printed["vdd18_uw"]}
    else:
        printed = spice.figures(spice.finish(whole, STEADY_MAY_FAIL))
        measured = {"efficiency_pct": printed["transistor_efficiency_pct"], "load": 1e-3 * printed["transistor_load_ma"],
                    "grant_rate_mhz": printed["transistor_grant_rate_mhz"], "vin_uw": printed["transistor_vin_uw"],
                    "vdd18_uw": printed["transistor_vdd18_uw"], "vmid_trough_v": printed["transistor_vmid_trough_v"],
                    "vmid_mean_v": printed["transistor_vmid_mean_v"], "ripple_mv": printed["transistor_ripple_mv"]}
    if abs(measured["load"] / load - 1) > 0.02:
        raise spice.SimulationError(f"the whole circuit carried {1e6 * measured['load']:.4g} uA, not {1e6 * load:.4g} uA")
    return measured


def compare(model, operation, measured, load, light):
    si = model["values"]
    ldo = chain.Ldo(model["tables"])
    efficiency = 100 * operation.efficiency
    rate = 1e-6 * operation.rate
    figures = {
        "load_ua": 1e6 * load,
        "efficiency_error_pts": abs(efficiency - measured["efficiency_pct"]),
        "grant_rate_error_pct": 100 * abs(rate / measured["grant_rate_mhz"] - 1),
        "model_efficiency_pct": efficiency,
        "transistor_efficiency_pct": measured["efficiency_pct"],
        "model_grant_rate_mhz": rate,
        "transistor_grant_rate_mhz": measured["grant_rate_mhz"],
        "model_vin_uw": 1e6 * operation.vin_power,
        "transistor_vin_uw": measured["vin_uw"],
        "model_vdd18_uw": 1e6 * operation.vdd18_power,
        "transistor_vdd18_uw": measured["vdd18_uw"],
        "model_sampled_share": operation.cycle.sampled,
        "model_comparator_uw": 1e6 * operation.comparator_power,
        "model_grant_energy_pj": 1e12 * chain.grant_energy(si),
        "model_phase1_share": chain.phase1_share(si),
        "model_vmid_current_ua": 1e6 * operation.vmid_current,
        "model_vmid_mean_v": operation.cycle.mean,
        "model_vmid_trough_v": operation.cycle.trough,
        "model_headroom_v": operation.headroom,
    }
    if light:
        figures["transistor_sampled_share"] = measured["sampled_share"]
    else:
        clocks = chain.repeat(operation.cycle)
        samples = chain.waveform(si, si["vin"], operation.vmid_current, operation.cycle, clocks=clocks)
        figures.update({
            "transistor_vmid_mean_v": measured["vmid_mean_v"],
            "transistor_vmid_trough_v": measured["vmid_trough_v"],
            "model_ripple_mv": 1e3 * chain.ripple(samples, len(samples) / clocks * chain.CLOCK, ldo.transfer),
            "transistor_ripple_mv": measured["ripple_mv"],
            "model_rout_ohm": chain.output_resistance(si["cfly"], chain.CLOCK, si["r_phase1"], si["r_phase2"]),
        })
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vin, vdd18 = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD18"])
    given = os.environ.get("SIGNOFF_ILOAD")
    light = given is not None
    load = load_of(given) if light else 1e-3
    began = time.monotonic()

    # the whole circuit runs beside the blocks
    whole = whole_circuit(header, netlist, folder, light)
    try:
        model = extract(folder, header, netlist, corner, vin, vdd18)
        operation = chain.operate(model["values"], chain.Ldo(model["tables"]), load, vin, vdd18)
        blocks_s = time.monotonic() - began
        measured = transistors(whole, light, load)
    finally:
        if whole.poll() is None:
            whole.kill()
            whole.wait()

    figures = compare(model, operation, measured, load, light)
    figures["controller_uw"] = 1e6 * controller.power(corner, operation.cycle)
    figures["block_seconds"] = blocks_s
    figures["bench_seconds"] = time.monotonic() - began
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, parameters.ParameterError, controller.LibertyError, OSError, KeyError,
            ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

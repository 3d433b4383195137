import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

from . import chain, parameters, spice

HEADROOM_BUDGET = 1.25
# the offset row's limit at the comparator's input
OFFSET_LIMIT = 12e-3
POINTS = 64


def load(folder):
    model = parameters.read(Path(folder) / "parameters.json")
    return model, chain.Ldo(model["tables"])


def measured(folder, names):
    """Figures that a model bench run printed, from its command log."""
    path = Path(folder) / "command.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    try:
        return spice.printed(text, names)
    except spice.SimulationError as error:
        raise ValueError(f"{path}: {error}") from None


def save(figure, axes, path, command, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, command, fontsize=6, color="0.4")
    figure.savefig(path)
    plt.close(figure)


def efficiency_plot(model, ldo, transistors, path, command):
    values = model["values"]
    vin, vdd18 = values["vin"], values["vdd18"]
    loads = numpy.logspace(numpy.log10(10e-6), numpy.log10(3e-3), 40)
    operations = [chain.operate(values, ldo, float(load), vin, vdd18) for load in loads]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogx(1e3 * loads, [100 * operation.efficiency for operation in operations], "-", lw=1.2,
                  label="model")
    if transistors:
        axes.semilogx([1e3 * load for load in transistors], list(transistors.values()), "s", ms=5, mfc="none",
                      label="transistors")
    axes.axhline(100 * chain.VOUT / (vin / 2), color="0.5", ls="--", lw=0.8, label="ideal, 1.2 V over VIN/2")
    save(figure, axes, path, command, "load (mA)", "efficiency (%)",
         f"efficiency against load, {model['corner']}, VIN {vin:g} V")
    return loads, operations


def ripple_plot(model, ldo, transistor_mv, path, command):
    values = model["values"]
    vin, vdd18 = values["vin"], values["vdd18"]
    operation = chain.operate(values, ldo, 1e-3, vin, vdd18)
    clocks = chain.repeat(operation.cycle)
    samples = numpy.array(chain.waveform(values, vin, operation.vmid_current, operation.cycle, POINTS, clocks))
    rate = POINTS * chain.CLOCK
    spectrum = numpy.fft.rfft(samples - samples.mean()) * 2 / len(samples)
    frequencies = numpy.fft.rfftfreq(len(samples), d=1 / rate)[1:]
    vmid = spectrum[1:]
    vout = vmid * numpy.array([ldo.transfer(float(frequency)) for frequency in frequencies])
    model_mv = 1e3 * chain.ripple(list(samples), rate, ldo.transfer)
    keep = frequencies <= 100e6
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogy(1e-6 * frequencies[keep], 1e3 * numpy.abs(vmid[keep]), "o", ms=3, label="VMID")
    axes.semilogy(1e-6 * frequencies[keep], 1e3 * numpy.abs(vout[keep]), "o", ms=3,
                  label=f"VOUT, {model_mv:.1f} mV p-p (transistors {transistor_mv:.1f} mV)")
    axes.set_ylim(1e-4, None)
    save(figure, axes, path, command, "frequency (MHz)", "amplitude (mV)",
         f"ripple at 1 mA over {clocks} clocks, {model['corner']}, VIN {vin:g} V")
    return 1e3 * (samples.max() - samples.min()), model_mv, clocks


def headroom_plot(supplies, low, path, command):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), dpi=100)
    curves = {}
    for model, ldo in supplies:
        values = model["values"]
        limit = chain.offset_at_vmid(values, OFFSET_LIMIT)
        shifts = numpy.linspace(-limit, limit, 13)
        headrooms = [chain.operate(values, ldo, 1e-3, values["vin"], values["vdd18"], offset=float(shift)).headroom
                     for shift in shifts]
        top.plot(1e3 * shifts, headrooms, "o-", ms=3, label=f"{model['corner']}, VIN {values['vin']:g} V")
        curves[f"{values['vin']:g} V"] = [round(headroom, 4) for headroom in headrooms]
    top.axhline(HEADROOM_BUDGET, color="r", ls="--", lw=0.8, label="budget, 1.25 V")
    top.set_ylabel("VMID trough less dropout (V)")
    top.set_title("LDO headroom at 1 mA against the comparator's offset at VMID", fontsize=9)
    top.grid(True, lw=0.3)
    top.legend(fontsize=7)

    model, _ = low
    values = model["values"]
    limit = chain.offset_at_vmid(values, OFFSET_LIMIT)
    shifts = numpy.linspace(-limit, limit, 13)
    margins = [chain.no_load_margin(values, values["vin"], float(shift)) for shift in shifts]
    bottom.plot(1e3 * shifts, [1e3 * margin for margin in margins], "o-", ms=3,
                label=f"{model['corner']}, VIN {values['vin']:g} V")
    bottom.axhline(0, color="r", ls="--", lw=0.8, label="upper trip point at VIN/2")
    save(figure, bottom, path, command, "comparator offset at VMID (mV)", "VIN/2 less upper trip (mV)",
         "no-load margin: VMID must reach the upper trip point")
    curves["no_load_margin_mv"] = [round(1e3 * margin, 2) for margin in margins]
    return curves


def main():
    parser = argparse.ArgumentParser(description="plots of the model from its parameter files")
    parser.add_argument("--typical", required=True, help="model bench folder of the typical run at 3.3 V")
    parser.add_argument("--light", nargs="*", default=[], help="model bench folders of the typical runs at light load")
    parser.add_argument("--high-supply", required=True, help="model bench folder at 3.6 V")
    parser.add_argument("--low-supply", required=True, help="model bench folder at 3.0 V")
    parser.add_argument("--out", required=True)
    parser.add_argument("--command", default="make model")
    arguments = parser.parse_args()
    out = Path(arguments.out)

    typical, typical_ldo = load(arguments.typical)
    high = load(arguments.high_supply)
    low = load(arguments.low_supply)
    transistors = {}
    for folder in [arguments.typical, *arguments.light]:
        figures = measured(folder, ("load_ua", "transistor_efficiency_pct"))
        transistors[1e-6 * figures["load_ua"]] = figures["transistor_efficiency_pct"]
    ripple_mv = measured(arguments.typical, ("transistor_ripple_mv",))["transistor_ripple_mv"]

    loads, operations = efficiency_plot(typical, typical_ldo, transistors, out / "model_efficiency.png",
                                        arguments.command)
    vmid_pp, vout_pp, clocks = ripple_plot(typical, typical_ldo, ripple_mv, out / "model_ripple.png",
                                           arguments.command)
    headrooms = headroom_plot([(typical, typical_ldo), high], low, out / "model_headroom.png", arguments.command)

    summary = {
        "generated_by": "model/plots.py",
        "command": arguments.command,
        "runs": {"typical": arguments.typical, "light": arguments.light, "high_supply": arguments.high_supply,
                 "low_supply": arguments.low_supply},
        "efficiency_pct": {f"{1e3 * load:.4g} mA": round(100 * operation.efficiency, 2)
                           for load, operation in zip(loads, operations)},
        "transistor_efficiency_pct": {f"{1e3 * load:.4g} mA": value for load, value in transistors.items()},
        "vmid_ripple_mv": round(vmid_pp, 1),
        "vout_ripple_mv": round(vout_pp, 2),
        "ripple_record_clocks": clocks,
        "transistor_ripple_mv": ripple_mv,
        "offset_limit_mv": 1e3 * OFFSET_LIMIT,
        "headroom_v": headrooms,
    }
    (out / "model_plots.json").write_text(json.dumps(summary, indent=1) + "\n")


if __name__ == "__main__":
    main()

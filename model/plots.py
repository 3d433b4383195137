import argparse
import json
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

from . import chain, parameters

TRIP = re.compile(r"^(trip_low_mv|trip_high_mv)\s*=\s*(\S+)\s*$", re.M)
HEADROOM_BUDGET = 1.25


def offsets(folder):
    """Signed offsets in V at the comparator's input, one a sample, from the logs of an offset run."""
    found = {}
    for log in sorted(Path(folder).glob("*_sample_*/run.log")):
        trips = dict(TRIP.findall(log.read_text(errors="replace")))
        if set(trips) != {"trip_low_mv", "trip_high_mv"}:
            raise ValueError(f"{log}: no trip points")
        try:
            low, high = float(trips["trip_low_mv"]), float(trips["trip_high_mv"])
        except ValueError:
            raise ValueError(f"{log}: unreadable trip points") from None
        sample = int(log.parent.name.rsplit("_", 1)[1])
        found[sample] = 1e-3 * (low + high) / 2
    if not found:
        raise ValueError(f"{folder}: no sample logs")
    return [found[sample] for sample in sorted(found)]


def load(folder):
    model = parameters.read(Path(folder) / "parameters.json")
    return model, chain.Ldo(model["tables"])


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


def efficiency_plot(model, ldo, path, command):
    values = model["values"]
    vin, vdd18 = values["vin"], values["vdd18"]
    loads = numpy.logspace(numpy.log10(10e-6), numpy.log10(3e-3), 36)
    operations = [chain.operate(values, ldo, float(load), vin, vdd18) for load in loads]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    axes.semilogx(1e3 * loads, [100 * operation.efficiency for operation in operations], "o-", ms=3,
                  label="model")
    axes.axhline(100 * chain.VOUT / (vin / 2), color="0.5", ls="--", lw=0.8, label="ideal, 1.2 V over VIN/2")
    saturated = [1e3 * load for load, operation in zip(loads, operations) if operation.rate >= chain.CLOCK]
    if saturated:
        axes.axvspan(min(saturated), 1e3 * loads[-1], color="0.9", label="granted every clock")
    save(figure, axes, path, command, "load (mA)", "efficiency (%)",
         f"efficiency against load, {model['corner']}, VIN {vin:g} V")
    return operations, loads


def ripple_plot(model, ldo, path, command):
    values = model["values"]
    vin, vdd18 = values["vin"], values["vdd18"]
    operation = chain.operate(values, ldo, 1e-3, vin, vdd18)
    points = 64
    samples = numpy.array(chain.waveform(values, vin, operation.vmid_current, operation.cycle, points))
    spectrum = numpy.fft.rfft(samples - samples.mean()) * 2 / len(samples)
    frequencies = numpy.fft.rfftfreq(len(samples), d=1 / (chain.CLOCK * points))
    keep = (frequencies > 0) & (frequencies <= 100e6)
    frequencies, vmid = frequencies[keep], numpy.abs(spectrum[keep])
    gain = numpy.array([10 ** (-chain.rejection_db(ldo.rejection, f) / 20) for f in frequencies])
    vout = vmid * gain
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    axes.semilogy(1e-6 * frequencies, 1e3 * vmid, ".", ms=3, label="VMID")
    axes.semilogy(1e-6 * frequencies, 1e3 * vout, ".", ms=3, label="VOUT, through the LDO's rejection")
    axes.set_ylim(1e-4, None)
    save(figure, axes, path, command, "frequency (MHz)", "amplitude (mV)",
         f"ripple spectrum at 1 mA, {model['corner']}, VIN {vin:g} V")
    return 1e3 * (samples.max() - samples.min()), 2e3 * vout.sum()


def headroom_plot(model, ldo, spread, path, command):
    values = model["values"]
    vin, vdd18 = values["vin"], values["vdd18"]
    ratio = chain.VOUT / ((values["trip_low"] + values["trip_high"]) / 2)
    centre = sum(spread) / len(spread)
    shifts = sorted((offset - centre) / ratio for offset in spread)
    headrooms = [chain.operate(values, ldo, 1e-3, vin, vdd18, offset=shift).headroom for shift in shifts]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=110)
    axes.plot([1e3 * shift for shift in shifts], headrooms, "o", ms=4, label="model, one point a sample")
    axes.axhline(HEADROOM_BUDGET, color="r", ls="--", lw=0.8, label="budget, 1.25 V")
    save(figure, axes, path, command, "comparator offset from the samples' mean, at VMID (mV)",
         "VMID trough less dropout (V)",
         f"LDO headroom at 1 mA, {model['corner']}, VIN {vin:g} V")
    return shifts, headrooms


def main():
    parser = argparse.ArgumentParser(description="plots of the model from its parameter files")
    parser.add_argument("--typical", required=True, help="model bench folder at 3.3 V")
    parser.add_argument("--low-supply", required=True, help="model bench folder at 3.0 V")
    parser.add_argument("--offsets", required=True, help="comparator_offset folder with sample logs")
    parser.add_argument("--out", required=True)
    parser.add_argument("--command", default="make model")
    arguments = parser.parse_args()
    out = Path(arguments.out)

    typical, typical_ldo = load(arguments.typical)
    low, low_ldo = load(arguments.low_supply)
    spread = offsets(arguments.offsets)

    operations, loads = efficiency_plot(typical, typical_ldo, out / "model_efficiency.png", arguments.command)
    vmid_pp, vout_bound = ripple_plot(typical, typical_ldo, out / "model_ripple.png", arguments.command)
    shifts, headrooms = headroom_plot(low, low_ldo, spread, out / "model_headroom.png", arguments.command)

    summary = {
        "generated_by": "model/plots.py",
        "command": arguments.command,
        "runs": {"typical": arguments.typical, "low_supply": arguments.low_supply, "offsets": arguments.offsets},
        "efficiency_pct": {f"{1e3 * load:.4g} mA": round(100 * operation.efficiency, 2)
                           for load, operation in zip(loads, operations)},
        "vmid_ripple_mv": round(vmid_pp, 1),
        "vout_ripple_bound_mv": round(vout_bound, 2),
        "offsets_mv": [round(1e3 * offset, 3) for offset in spread],
        "headroom_v": [round(headroom, 4) for headroom in headrooms],
    }
    (out / "model_plots.json").write_text(json.dumps(summary, indent=1) + "\n")


if __name__ == "__main__":
    main()

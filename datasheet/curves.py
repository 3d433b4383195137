import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("typical", "slow_cold", "fast_hot")
LOADS = ("10u", "1m")
LOAD_LABELS = {"10u": "10 uA", "1m": "1 mA"}


def read_columns(path, count):
    """Rows of a wrdata file, with pairs of (x, y) columns, as lists of y per x."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise ValueError(f"{path}:{number}: expected {2 * count} columns, found {len(words)}")
        values = [float(word) for word in words]
        rows.append((values[0], values[1::2]))
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return rows


def rejection(run):
    curves = {}
    for corner in CORNERS:
        rows = read_columns(Path(run) / "ldo_psrr" / corner / "rejection.txt", 1)
        curves[corner] = ([row[0] for row in rows], [row[1][0] for row in rows])
    return curves


def loop(run):
    curves = {}
    for corner in CORNERS:
        for load in LOADS:
            rows = read_columns(Path(run) / "ldo_loop" / f"{corner}_iload_{load}" / "loop.txt", 2)
            curves[corner, load] = (
                [row[0] for row in rows],
                [row[1][0] for row in rows],
                [row[1][1] for row in rows],
            )
    return curves


def plot_rejection(curves, path, label):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    for corner, (frequency, value) in curves.items():
        axis.semilogx(frequency, value, label=corner)
    axis.axhline(40, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection from VMID (dB)")
    axis.set_title(f"LDO rejection at 1 mA, extracted layout ({label})", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_loop(curves, path, label):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=80, sharex=True)
    styles = {"10u": "--", "1m": "-"}
    for (corner, load), (frequency, gain, phase) in curves.items():
        name = f"{corner}, {LOAD_LABELS[load]}"
        gain_axis.semilogx(frequency, gain, styles[load], label=name, linewidth=1)
        phase_axis.semilogx(frequency, [180 + value for value in phase], styles[load], linewidth=1)
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_ylim(-40, 100)
    gain_axis.set_title(f"LDO loop gain and phase margin, extracted layout ({label})", fontsize=9)
    gain_axis.legend(fontsize=7, ncol=2)
    phase_axis.set_ylabel("180 deg + phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_ylim(-90, 190)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="spec folder of a signoff run of signoff/kolra.toml")
    parser.add_argument("--label", required=True, help="the run, as the plots name it")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    plot_rejection(rejection(arguments.run), Path(arguments.out) / "ldo_rejection.png", arguments.label)
    plot_loop(loop(arguments.run), Path(arguments.out) / "ldo_loop.png", arguments.label)


if __name__ == "__main__":
    main(sys.argv[1:])

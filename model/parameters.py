import json
import math
from pathlib import Path

# name, unit, scale to SI
UNITS = {
    "vin": ("V", 1),
    "vdd18": ("V", 1),
    "r_phase1": ("ohm", 1),
    "r_phase2": ("ohm", 1),
    "cfly": ("pF", 1e-12),
    "cmid": ("pF", 1e-12),
    "drive_energy": ("pJ", 1e-12),
    "stage_energy": ("pJ", 1e-12),
    "logic_energy": ("pJ", 1e-12),
    "grant_charge": ("pC", 1e-12),
    "vmid_hold": ("V", 1),
    "vmid_dip": ("mV", 1e-3),
    "vin_idle": ("uA", 1e-6),
    "vdd18_idle": ("uA", 1e-6),
    "divider": ("uA", 1e-6),
    "comparator_quiet": ("pJ", 1e-12),
    "comparator_asking": ("pJ", 1e-12),
    "comparator_held": ("pJ", 1e-12),
    "trip_low": ("V", 1),
    "trip_high": ("V", 1),
    "noise_vmid": ("mV", 1e-3),
    "ldo_loop_gain": ("dB", 1),
    "ldo_crossover": ("MHz", 1e6),
    "ldo_phase_margin": ("deg", 1),
}

# name, columns and their units
TABLES = {
    "ldo_vmid": ("V", "A", "uA"),
    "ldo_vdd18": ("V", "A", "uA"),
    "dropout": ("A", "mV"),
    "ldo_transfer": ("Hz", "dB", "deg"),
    "ldo_input": ("Hz", "pF"),
}


class ParameterError(ValueError):
    pass


def write(path, corner, values, tables, run):
    document = {
        "corner": corner,
        "run": run,
        "parameters": {name: {"value": values[name], "unit": UNITS[name][0]} for name in UNITS},
        "tables": {name: {"units": list(TABLES[name]), "rows": tables[name]} for name in TABLES},
    }
    Path(path).write_text(json.dumps(document, indent=1) + "\n")


def finite(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ParameterError(f"{where}: {value!r} is not a finite number")
    return float(value)


def read(path):
    """Parameters in SI units and tables as written, checked against the expected units."""
    try:
        document = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    if not isinstance(document, dict):
        raise ParameterError(f"{path}: not a parameter file")
    values = {}
    given = document.get("parameters")
    if not isinstance(given, dict):
        raise ParameterError(f"{path}: no parameters")
    for name, (unit, scale) in UNITS.items():
        entry = given.get(name)
        if not isinstance(entry, dict) or entry.get("unit") != unit:
            raise ParameterError(f"{path}: parameter {name} missing or not in {unit}")
        values[name] = finite(entry.get("value"), f"{path}: {name}") * scale
    tables = {}
    given = document.get("tables")
    if not isinstance(given, dict):
        raise ParameterError(f"{path}: no tables")
    for name, units in TABLES.items():
        entry = given.get(name)
        if not isinstance(entry, dict) or entry.get("units") != list(units):
            raise ParameterError(f"{path}: table {name} missing or not in {units}")
        rows = entry.get("rows")
        if not isinstance(rows, list) or not rows:
            raise ParameterError(f"{path}: table {name} is empty")
        for row in rows:
            if not isinstance(row, list) or len(row) != len(units):
                raise ParameterError(f"{path}: table {name} has a row of the wrong width")
            for value in row:
                finite(value, f"{path}: {name}")
        tables[name] = [[float(value) for value in row] for row in rows]
    return {"corner": document.get("corner"), "run": document.get("run"), "values": values, "tables": tables}

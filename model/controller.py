import os
import re
from pathlib import Path

from . import chain

LIBERTY = {
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "slow_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
FLOP = "sky130_fd_sc_hd__dfrtp_1"
GATE = "sky130_fd_sc_hd__dlclkp_1"
TRANSITION_NS = 0.1

# registers of rtl/burst_ctrl.sv once READY is high: the phase count on clk, rate and denials
# on the counted clock, and the two clock gates' CLK pins on clk. the soft-start registers
# and the synchroniser are stopped by their gate
FULL_RATE_FLOPS = 3
COUNTED_FLOPS = 5
FULL_RATE_GATES = 2

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class LibertyError(ValueError):
    pass


def block(text, head):
    """The body of the first group that opens with head, to its matching brace."""
    start = text.find(head)
    if start < 0:
        raise LibertyError(f"no {head.strip()} in the Liberty file")
    depth, position = 0, text.index("{", start)
    for position in range(position, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[text.index("{", start) + 1:position]
    raise LibertyError(f"{head.strip()} is not closed")


def numbers(text):
    return [float(value) for value in re.findall(NUMBER, text)]


def attribute(text, name):
    match = re.search(rf"\b{name}\s*:\s*({NUMBER})\s*;", text)
    if not match:
        raise LibertyError(f"no {name} in the Liberty group")
    return float(match.group(1))


def table(text, kind, transition, load=None):
    """One internal-power table at an input transition and, for an output, a load."""
    body = block(text, f"{kind} (")
    first = numbers(re.search(r"index_1\s*\(([^)]*)\)", body).group(1))
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', body.split("values", 1)[1])]
    if load is None:
        if len(rows) != 1 or len(rows[0]) != len(first):
            raise LibertyError(f"{kind} is not a table over the input transition")
        return chain.interpolate(list(zip(first, rows[0])), transition)
    second = numbers(re.search(r"index_2\s*\(([^)]*)\)", body).group(1))
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"{kind} is not a table over transition and load")
    at_load = [chain.interpolate(list(zip(second, row)), load) for row in rows]
    return chain.interpolate(list(zip(first, at_load)), transition)


def energies(text):
    """Energy in joules a clock of a flop, of a gate's CLK pin, and of a pulse the gate passes."""
    volts = attribute(text, "nom_voltage")
    flop = block(block(text, f'cell ("{FLOP}")'), 'pin ("CLK")')
    gate = block(text, f'cell ("{GATE}")')
    gate_clock = block(gate, 'pin ("CLK")')
    gate_out = block(gate, 'pin ("GCLK")')

    def pin(group):
        internal = table(group, "rise_power", TRANSITION_NS) + table(group, "fall_power", TRANSITION_NS)
        return internal + attribute(group, "capacitance") * volts ** 2

    load = COUNTED_FLOPS * attribute(flop, "capacitance")
    passed = table(gate_out, "rise_power", TRANSITION_NS, load) + table(gate_out, "fall_power", TRANSITION_NS, load)
    # liberty energies are in pJ (1 V and 1 pF)
    return {"flop": 1e-12 * pin(flop), "gate": 1e-12 * pin(gate_clock), "pulse": 1e-12 * passed}


def liberty(corner):
    name = LIBERTY.get(corner)
    if name is None:
        raise LibertyError(f"no Liberty corner for {corner}")
    path = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / name
    try:
        return path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None


def power(corner, cycle, text=None):
    each = energies(text if text is not None else liberty(corner))
    counted = chain.CLOCK * cycle.counted
    flops = [(chain.CLOCK, FULL_RATE_FLOPS), (counted, COUNTED_FLOPS)]
    gates = [(chain.CLOCK, FULL_RATE_GATES)]
    return chain.controller_power(flops, gates, each) + counted * each["pulse"]

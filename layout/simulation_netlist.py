import re
import sys
from pathlib import Path

MULTIPLIER = re.compile(r"\sM=(\d+)\b")


def for_simulation(text):
    """Magic's merged netlist, with each merged transistor's finger count also given to the kit's
    mult parameter, which scales its mismatch, and with Magic's generated net names made plain."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0][0] in "Xx" and any("fet" in word for word in words):
            if re.search(r"\bmult=", line):
                raise ValueError(f"line {number}: mult is already set: {line}")
            count = MULTIPLIER.findall(line)
            if len(count) > 1:
                raise ValueError(f"line {number}: {len(count)} multipliers: {line}")
            if count:
                line = f"{line} mult={count[0]}"
        lines.append(line.replace("#", "_"))
    if not any(line.startswith(".subckt") for line in lines):
        raise ValueError("no subcircuit in the netlist")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    source, target = sys.argv[1:]
    Path(target).write_text(for_simulation(Path(source).read_text()))

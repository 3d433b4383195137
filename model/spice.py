import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^param\s+(\w+)\s*=\s*(\S*)\s*$")
TABLE = re.compile(r"^table\s+(\w+)\s+(.*)$")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters", re.I)
MEASURE = re.compile(r"measure\s+(\w+)\s", re.I)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)


class SimulationError(RuntimeError):
    pass


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SimulationError(f"not a finite number: {text!r}")
    return value


def matching(log, word, pattern):
    """The groups of every line that starts with word, which must match pattern."""
    for line in log.splitlines():
        if not line.startswith(word):
            continue
        match = pattern.match(line)
        if not match:
            raise SimulationError(f"unreadable {word} line: {line!r}")
        yield match.groups()


def figures(log):
    """Every 'param NAME = VALUE' line of a log, each name once."""
    found = {}
    for name, text in matching(log, "param", FIGURE):
        if name in found:
            raise SimulationError(f"figure {name} printed twice")
        found[name] = number(text)
    return found


def tables(log):
    """Every 'table NAME X ... Y' line of a log, as rows of numbers under each name."""
    found = {}
    for name, rest in matching(log, "table", TABLE):
        row = [number(word) for word in rest.split()]
        if len(row) < 2:
            raise SimulationError(f"table {name} has a row without a value")
        found.setdefault(name, []).append(row)
    return found


def errors(log, may_fail=()):
    """Lines that void a run, less the failed measures that the deck expects."""
    found = []
    for line in log.splitlines():
        if not ERROR.search(line):
            continue
        measure = MEASURE.search(line)
        if measure and measure.group(1) in may_fail:
            continue
        found.append(line.strip())
    return found


def assemble(deck, header, netlist, root):
    """A deck of the project with the corner's models and the netlist as signoff drew it."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        body.append(line.replace("$ROOT", str(root)))
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body])


def start(text, folder, name):
    """Write a deck and start ngspice on it, one thread, its log beside it."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text + "\n.end\n")
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=dict(os.environ))
    process.log = folder / f"{name}.log"
    return process


def finish(process, may_fail=()):
    """Wait for a run and return its log; any error fails the run."""
    code = process.wait()
    log = process.log.read_text(errors="replace")
    found = errors(log, may_fail)
    if code != 0 or found:
        detail = "; ".join(found[:3]) or f"exit code {code}"
        raise SimulationError(f"{process.log.name}: {detail}")
    return log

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
PARAM = re.compile(r"^\.param\s+(\w+)\s*=", re.I)
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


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


def printed(log, names):
    """The values of plain 'NAME = VALUE' lines for the names given, each printed once."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), number(match.group(2))
        if name in found and found[name] != value:
            raise SimulationError(f"{name} printed twice, as {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the log printed no {', '.join(missing)}")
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


def assemble(deck, header, netlist, root, drop_params=()):
    """A deck of the project with the corner's models and the netlist as signoff drew it.

    The deck's own defaults of drop_params are left out, so the header's values hold.
    """
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        param = PARAM.match(line)
        if param and param.group(1).lower() in drop_params:
            if line.count("=") != 1:
                raise SimulationError(f"{deck.name}: {param.group(1)} shares its .param line")
            continue
        match = INCLUDE.match(line)
        if match:
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        body.append(line.replace("$ROOT", str(root)))
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body])


def start(text, folder, name):
    """Write a deck and start ngspice on it, one thread, its output and messages beside it.

    ngspice's messages go to a file of their own, since they are unbuffered and would land in
    the middle of the printed lines.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text + "\n.end\n")
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as messages:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=messages,
                                   env=dict(os.environ))
    process.log = folder / f"{name}.log"
    process.messages = folder / f"{name}.err"
    return process


def finish(process, may_fail=()):
    """Wait for a run and return its printed lines; any error in them or its messages fails the run."""
    code = process.wait()
    log = process.log.read_text(errors="replace")
    found = errors(log + "\n" + process.messages.read_text(errors="replace"), may_fail)
    if code != 0 or found:
        detail = "; ".join(found[:3]) or f"exit code {code}"
        raise SimulationError(f"{process.log.name}: {detail}")
    return log

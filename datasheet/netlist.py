import re
from pathlib import Path

JUNCTION_KEYS = ("ad", "as", "pd", "ps")
IDEAL_ELEMENTS = "vibefghswlr"

# ngspice ends a line at ';' anywhere, and at '$' after white space
INLINE_COMMENT = re.compile(r";|(?<=\s)\$")


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = INLINE_COMMENT.split(raw, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation with no line before it")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text.strip())
    return lines


def instances(path):
    return [line for line in logical_lines(path) if not line.startswith(".")]


def parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}


def cell_of(line):
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower()


def subcircuits(paths):
    names = set()
    for path in paths:
        for line in logical_lines(path):
            if line.lower().startswith(".subckt"):
                names.add(line.split()[1].lower())
    return names


def missing_junctions(line):
    if not line[0].lower() == "x" or "fet" not in cell_of(line):
        return []
    given = parameters(line)
    return [key for key in JUNCTION_KEYS if key not in given]


def has_own_multiplier(line, own):
    return cell_of(line) in own and "m" in parameters(line)


def is_ideal(line):
    return line[0].lower() in IDEAL_ELEMENTS

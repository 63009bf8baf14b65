"""Shared parts of the command testbenches: decks through one corner header, and their figures."""

import os
import re
import subprocess
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def readings(text):
    """Every 'name = number' line of a run, as floats; a value that is not a number fails."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def inline(text, root, depth=0):
    """The text with every project include read in place and $ROOT set, as signoff does for a deck."""
    if depth > 8:
        raise ValueError("includes nested too deeply")

    def read(match):
        with open(os.path.join(root, match.group(1)), encoding="ascii") as handle:
            return inline(handle.read(), root, depth + 1)

    return INCLUDE.sub(read, text).replace("$ROOT", root)


def flattened(body, cells):
    """The body with each inner net of a drawn cell named as its extracted netlist names it.

    Magic's flat netlist of a drawn cell turns the schematic's xcomparator/latn into
    xcomparator_latn, so xloop.xcomparator.latn becomes xloop.xcomparator_latn where the cells
    hold that name, and stays as written where they hold the schematic.
    """
    for path in sorted(set(re.findall(r"\b(x\w+)\.(x\w+)\.(\w+)\b", body))):
        flat = f"{path[1]}_{path[2]}"
        if re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", cells):
            body = re.sub(rf"\b{re.escape('.'.join(path))}\b", f"{path[0]}.{flat}", body)
    return body


def prepare(text, root, header, netlist, parameters):
    """The deck with the corner header, the cells and the given parameter values."""
    title, body = text.split("\n", 1)
    body = inline(body, root)
    with open(netlist, encoding="ascii", errors="replace") as handle:
        body = flattened(body, handle.read())
    for name, value in parameters.items():
        body, count = re.subn(rf"(\.param\b[^\n]*\b{name}=)\S+", rf"\g<1>{value}", body)
        if count != 1:
            raise ValueError(f"parameter {name} found {count} times in the deck")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(name, text, folder):
    """Run one deck with ngspice in folder; a non-zero exit fails."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    print(f"command bench: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, f"{name}.log"), "w", encoding="ascii", errors="replace") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}")
    return result.stdout


def corner():
    """Project root, corner header, cell netlist and run folder that signoff gives a command."""
    return (os.getcwd(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            os.environ["SIGNOFF_DIR"])


def run(name, main):
    """Exit status of main; a missing figure, a bad value or a failed run exits 1."""
    try:
        return main()
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"{name}: {error!r}", file=sys.stderr)
        return 1

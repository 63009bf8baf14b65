"""Device stress of an ngspice transient."""

import collections
import io
import os
import re
import sys
from pathlib import Path

import numpy

# A device with less than 0.3 V of gate drive toward either channel end has no inversion layer,
# so its gate faces the bulk.
OFF_DRIVE = 0.3

# Overshoots on edges shorter than this do not count.
HOLD = 0.1e-9

MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
GROUND = ("0", "gnd")
TERMS = ("gs", "gd", "ds", "gb_off")

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", re.IGNORECASE)

Device = collections.namedtuple("Device", "name kind d g s b")


def read_deck(path, parents=()):
    """A deck's text with the files that it includes by relative path read in."""
    path = Path(path)
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        match = INCLUDE.match(line)
        if not match or os.path.isabs(match.group(1)):
            lines.append(line)
            continue
        other = path.parent / match.group(1)
        if other.resolve() in parents:
            raise ValueError(f"{path} includes {other} again")
        lines += read_deck(other, (*parents, path.resolve())).splitlines()
    return "\n".join(lines)


def logical_lines(text):
    """Lower-case lines with comments taken out and continuations joined."""
    lines = []
    for line in text.lower().splitlines():
        line = re.sub(r";.*|\s\$\s.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {line}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def connections(line):
    """The words of a line before its parameters."""
    line = re.sub(r"\{[^}]*\}|'[^']*'", "{}", line)
    line = re.sub(r"\s*=\s*", "=", line)
    words = []
    for word in line.split():
        if "=" in word or word == "params:":
            break
        words.append(word)
    return words


def flatten(text):
    """The MOS devices of a deck, whose first line is its title, and a count of the kit cells left out."""
    subcircuits = {}
    top = []
    open_bodies = []
    control = False

    # collect subcircuits and instances
    for line in logical_lines(text.split("\n", 1)[1] if "\n" in text else ""):
        words = connections(line)
        first = words[0] if words else ""
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif control:
            continue
        elif first == ".subckt":
            if len(words) < 2:
                raise ValueError(f"subcircuit with no name: {line}")
            if words[1] in subcircuits:
                raise ValueError(f"subcircuit {words[1]} is defined twice")
            body = []
            subcircuits[words[1]] = (words[2:], body)
            open_bodies.append(body)
        elif first == ".ends":
            if not open_bodies:
                raise ValueError(".ends outside a subcircuit")
            open_bodies.pop()
        elif first == ".end":
            break
        elif first.startswith("x"):
            if len(words) < 2:
                raise ValueError(f"unreadable instance: {line}")
            (open_bodies[-1] if open_bodies else top).append((words[0], words[1:-1], words[-1]))
    if open_bodies:
        raise ValueError("the netlist ends inside a subcircuit")

    devices = []
    left_out = collections.Counter()

    def expand(instances, prefix, ports, depth):
        if depth > 50:
            raise ValueError(f"subcircuits nested too deep at {prefix}")
        for name, nodes, cell in instances:
            nets = ["0" if node in GROUND else ports.get(node, prefix + node) for node in nodes]
            if cell in MOS:
                if len(nets) != 4:
                    raise ValueError(f"{prefix}{name} has {len(nets)} nodes, not d g s b")
                devices.append(Device(prefix + name, MOS[cell], *nets))
            elif cell in subcircuits:
                pins, body = subcircuits[cell]
                if len(pins) != len(nets):
                    raise ValueError(f"{prefix}{name} connects {len(nets)} nodes to the {len(pins)} ports of {cell}")
                expand(body, f"{prefix}{name}.", dict(zip(pins, nets)), depth + 1)
            else:
                left_out[cell] += 1

    expand(top, "", {}, 0)
    if not devices:
        raise ValueError("no sg13_lv_nmos or sg13_lv_pmos in the netlist")
    return devices, left_out


def read_raw(path, nodes=None):
    """Time and node voltages of the one transient plot of an ngspice raw file, ASCII or binary.

    Only the nodes named are read, where nodes is given.
    """
    data = Path(path).read_bytes()
    wanted = None if nodes is None else set(nodes)
    plots = []
    position = 0
    while data[position:].strip():
        plot, position = _read_plot(data, position, path, wanted)
        plots.append(plot)
    transient = [plot for plot in plots if plot[0].startswith("transient")]
    if len(transient) != 1:
        raise ValueError(f"{path} holds {len(transient)} transient plots, not one")
    return transient[0][1:]


def _read_plot(data, position, path, wanted):
    starts = [data.find(marker, position) for marker in (b"Values:\n", b"Binary:\n")]
    found = [start for start in starts if start >= 0]
    if not found:
        raise ValueError(f"{path}: no Values or Binary section")
    body = min(found)
    header = data[position:body].decode("latin-1").splitlines()

    # read the header
    fields = {}
    variables = []
    listing = False
    for line in header:
        if listing:
            words = line.split()
            if len(words) < 3 or words[0] != str(len(variables)):
                raise ValueError(f"{path}: unreadable variable line '{line.strip()}'")
            variables.append((words[1].lower(), words[2].lower()))
        elif line.strip() == "Variables:":
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no readable variable or point count") from None
    if count != len(variables) or count < 2 or points < 2:
        raise ValueError(f"{path}: {len(variables)} variables listed for {count}, and {points} points")
    if "real" not in fields.get("flags", "").lower().split():
        raise ValueError(f"{path}: flags '{fields.get('flags')}' are not real")
    if variables[0][0] != "time":
        raise ValueError(f"{path}: the first variable is {variables[0][0]}, not time")

    # pick the node columns
    columns = {}
    for column, (name, kind) in enumerate(variables[1:], 1):
        if kind != "voltage":
            continue
        match = re.fullmatch(r"v\((.*)\)", name)
        node = match.group(1) if match else name
        if node in columns:
            raise ValueError(f"{path}: node {node} appears twice")
        if wanted is None or node in wanted:
            columns[node] = column
    kept = [0, *columns.values()]

    # read the values
    start = body + len(b"Values:\n")
    if body == starts[0]:
        end = data.find(b"\nTitle:", start)
        end = len(data) if end < 0 else end + 1
        # Join each point into one line, so that loadtxt converts only the columns kept.
        rows = data[start:end].strip().replace(b"\n\t", b"\t")
        while b"\n\n" in rows:
            rows = rows.replace(b"\n\n", b"\n")
        if rows.count(b"\n") + 1 != points or rows.count(b"\t") != points * count:
            raise ValueError(f"{path}: the values are not {points} points of {count} variables")
        try:
            table = numpy.loadtxt(io.BytesIO(rows), delimiter="\t", comments=None, ndmin=2,
                                  usecols=[0] + [column + 1 for column in kept])
        except ValueError as error:
            raise ValueError(f"{path}: unreadable values: {error}") from None
        if not numpy.array_equal(table[:, 0], numpy.arange(points)):
            raise ValueError(f"{path}: the point numbers are out of order")
        table = table[:, 1:]
    else:
        end = start + 8 * points * count
        if end > len(data):
            raise ValueError(f"{path}: the binary values are cut short")
        table = numpy.frombuffer(data[start:end], dtype="<f8").reshape(points, count)[:, kept]
    if not numpy.isfinite(table).all():
        raise ValueError(f"{path}: a value is not finite")

    time = table[:, 0].copy()
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    voltages = {node: table[:, index].copy() for index, node in enumerate(columns, 1)}
    return (fields.get("plotname", "").lower(), time, voltages), end


def _at(time, places):
    """Sample index and weight of the next sample for linear interpolation at each place."""
    index = numpy.clip(numpy.searchsorted(time, places, "right") - 1, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    with numpy.errstate(divide="ignore", invalid="ignore"):
        weight = numpy.where(step > 0, (places - time[index]) / step, 0.0)
    return index, numpy.clip(weight, 0.0, 1.0)


def _level(lowest, highest):
    """The smallest |v| over a window from its lowest and highest v: zero where it changes sign."""
    return numpy.where(lowest * highest < 0, 0.0, numpy.minimum(numpy.abs(lowest), numpy.abs(highest)))


class Windows:
    """Windows of one length on one time grid, placed where the highest held level can lie.

    Exact on the piecewise-linear waveform through the samples. A window's extremes lie at its ends
    or on samples inside it, and its smallest |v| is zero where it holds both signs. Between starts
    at which either end meets a sample, both ends move linearly, so only those starts and the points
    where both ends are level can be the best.
    """

    def __init__(self, time, hold=HOLD):
        time = numpy.asarray(time, dtype=float)
        if time.ndim != 1 or len(time) < 2:
            raise ValueError(f"a waveform needs two or more times, not {time.shape}")
        if time[-1] - time[0] < hold:
            raise ValueError(f"waveform of {time[-1] - time[0]:.3g} s is shorter than {hold:.3g} s")

        if numpy.any(numpy.diff(time) < 0):
            raise ValueError("time runs backwards")

        # Move each repeated time on by one ulp, so that a step between two points becomes a
        # steep edge and every window has one value at each end.
        repeated = numpy.nonzero(numpy.diff(time) == 0)[0]
        if repeated.size:
            time = time.copy()
            for index in range(repeated[0] + 1, len(time)):
                if time[index] <= time[index - 1]:
                    time[index] = numpy.nextafter(time[index - 1], numpy.inf)

        # place the windows
        starts = numpy.unique(numpy.concatenate((time, time - hold)))
        self.starts = starts[(starts >= time[0]) & (starts <= time[-1] - hold)]
        self.size = len(time)
        self.first = _at(time, self.starts)
        self.last = _at(time, self.starts + hold)
        low = numpy.searchsorted(time, self.starts, "left")
        high = numpy.searchsorted(time, self.starts + hold, "right") - 1
        self.levels = max(1, int(numpy.max(high - low + 1)).bit_length())

        # plan the look-ups of the samples inside
        self.inside = self._plan(low, high)
        self.between = self._plan(low[1:], high[:-1])

    def _plan(self, low, high):
        """Flat indices of the two runs of 2^k samples that cover each range; empty ones point past the end."""
        empty = high < low
        level = numpy.frexp(numpy.where(empty, 1, high - low + 1))[1] - 1
        first = level * self.size + low
        second = level * self.size + high - (1 << level) + 1
        first[empty] = second[empty] = self.levels * self.size
        return first, second

    def _tables(self, values):
        """Minimum and maximum of every run of 2^k samples, level by level, and a slot for empty ranges."""
        lowest = numpy.zeros(self.levels * self.size + 1)
        highest = numpy.zeros(self.levels * self.size + 1)
        lowest[-1], highest[-1] = numpy.inf, -numpy.inf
        low_rows = lowest[:-1].reshape(self.levels, self.size)
        high_rows = highest[:-1].reshape(self.levels, self.size)
        low_rows[0] = high_rows[0] = values
        for level in range(1, self.levels):
            width = 1 << (level - 1)
            numpy.minimum(low_rows[level - 1, :-width], low_rows[level - 1, width:], out=low_rows[level, :-width])
            numpy.maximum(high_rows[level - 1, :-width], high_rows[level - 1, width:], out=high_rows[level, :-width])
        return lowest, highest

    def held(self, values):
        """The highest level that |values| holds through a whole window, and where that window starts."""
        values = numpy.asarray(values, dtype=float)
        if values.shape != (self.size,):
            raise ValueError(f"waveform of {values.shape} values on {self.size} times")
        lowest, highest = self._tables(values)
        index, weight = self.first
        first = values[index] + weight * (values[index + 1] - values[index])
        index, weight = self.last
        last = values[index] + weight * (values[index + 1] - values[index])

        # take the windows that start or end on a sample
        one, two = self.inside
        low = numpy.minimum(numpy.minimum(first, last), numpy.minimum(lowest[one], lowest[two]))
        high = numpy.maximum(numpy.maximum(first, last), numpy.maximum(highest[one], highest[two]))
        held = _level(low, high)
        best = int(numpy.argmax(held))
        result = (float(held[best]), float(self.starts[best]))

        # add the windows between them whose ends are level
        rise = numpy.diff(first)
        fall = numpy.diff(last)
        with numpy.errstate(divide="ignore", invalid="ignore"):
            fraction = (last[:-1] - first[:-1]) / (rise - fall)
        steps = numpy.nonzero((fraction > 0) & (fraction < 1))[0]
        if steps.size:
            level = first[steps] + fraction[steps] * rise[steps]
            one, two = self.between[0][steps], self.between[1][steps]
            low = numpy.minimum(level, numpy.minimum(lowest[one], lowest[two]))
            high = numpy.maximum(level, numpy.maximum(highest[one], highest[two]))
            held = _level(low, high)
            best = int(numpy.argmax(held))
            if held[best] > result[0]:
                step = steps[best]
                place = self.starts[step] + fraction[step] * (self.starts[step + 1] - self.starts[step])
                result = (float(held[best]), float(place))
        return result


def held_level(time, values, hold=HOLD):
    """The highest level that |values| holds for at least hold, and where that span starts."""
    return Windows(time, hold).held(values)


def device_terms(device, voltages, points):
    """The signed voltages of each term of one device; gb_off is zero while a channel is on."""
    def node(name):
        return numpy.zeros(points) if name == "0" else voltages[name]

    drain, gate, source, bulk = (node(name) for name in device[2:])
    gs = gate - source
    gd = gate - drain
    if device.kind == "n":
        drive = numpy.maximum(gs, gd)
    else:
        drive = numpy.maximum(-gs, -gd)
    return {"gs": gs, "gd": gd, "ds": drain - source,
            "gb_off": numpy.where(drive < OFF_DRIVE, gate - bulk, 0.0)}


def stress(devices, time, voltages, hold=HOLD):
    """(device, term, held level) for every device and term, worst first."""
    if not devices:
        raise ValueError("no MOS device to measure")
    missing = sorted({name for device in devices for name in device[2:] if name != "0" and name not in voltages})
    if missing:
        raise ValueError(f"{len(missing)} device nodes are not in the waveforms, such as {', '.join(missing[:5])}")

    windows = Windows(time, hold)
    table = []
    for device in devices:
        for term, values in device_terms(device, voltages, len(time)).items():
            table.append((device.name, term, windows.held(values)[0]))
    table.sort(key=lambda row: (-row[2], row[0], TERMS.index(row[1])))
    return table


def report(folder):
    deck = folder / "run.sp"
    print(f"stress: reading {deck} and its includes")
    devices, left_out = flatten(read_deck(deck))
    kinds = collections.Counter(device.kind for device in devices)
    print(f"stress: {kinds['n']} nmos and {kinds['p']} pmos devices")
    if left_out:
        print("stress: left out " + ", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items())))

    waves = folder / "stress.raw"
    print(f"stress: reading {waves}")
    time, voltages = read_raw(waves, {name for device in devices for name in device[2:]})
    print(f"stress: {len(voltages)} device nodes, {len(time)} points, {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns")

    table = stress(devices, time, voltages)
    print(f"stress: {len(table)} terms held for {HOLD * 1e9:g} ns")
    name, term, value = table[0]
    device = next(device for device in devices if device.name == name)
    start = held_level(time, device_terms(device, voltages, len(time))[term])[1]
    print(f"stress_v = {value:.4f}")
    print(f"stress: worst {name} {term} {value:.4f} V held from {start * 1e9:.1f} ns")

    # list each device once, by its worst term
    shown = set()
    for name, term, value in table:
        if name in shown:
            continue
        shown.add(name)
        print(f"stress: {len(shown):2d} {name} {term} {value:.4f} V")
        if len(shown) == 10:
            break
    return 0


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stress: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        return report(Path(folder))
    except (OSError, ValueError) as error:
        sys.stdout.flush()
        print(f"stress: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""Device stress of an ngspice transient."""

import argparse
import ast
import collections
import io
import operator
import os
import re
import sys
import tomllib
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

# Widths and lengths within half the kit's 5 nm grid are the same size.
SIZE_TOLERANCE = 2.5e-9

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
TOKEN = re.compile(r"\s*(?:((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*"
                   r"|([a-z_]\w*)|(\*\*|[-+*/()]))")
ASSIGNMENT = re.compile(r"([a-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}

Device = collections.namedtuple("Device", "name kind d g s b")
Part = collections.namedtuple("Part", "name kind d g s b w l ng")
Instance = collections.namedtuple("Instance", "name nodes cell line")
Subcircuit = collections.namedtuple("Subcircuit", "pins line body")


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


def parse(text):
    """The subcircuits and top-level instances of a deck whose first line is its title."""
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
            subcircuits[words[1]] = Subcircuit(words[2:], line, body)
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
            (open_bodies[-1] if open_bodies else top).append(Instance(words[0], words[1:-1], words[-1], line))
    if open_bodies:
        raise ValueError("the netlist ends inside a subcircuit")
    return subcircuits, top


def walk(subcircuits, instances, ports, scope=None, prefix="", depth=0):
    """Every instance below a list of instances, depth first, as its name prefix, the instance, its
    nets and, where a parameter scope is given, the parameters in scope.

    A net is the port net that a node is tied to, or the node's dotted path otherwise.
    """
    if depth > 50:
        raise ValueError(f"subcircuits nested too deep at {prefix}")
    for instance in instances:
        nets = ["0" if node in GROUND else ports.get(node, prefix + node) for node in instance.nodes]
        yield prefix, instance, nets, scope
        if instance.cell in MOS or instance.cell not in subcircuits:
            continue
        pins, line, body = subcircuits[instance.cell]
        if len(pins) != len(nets):
            raise ValueError(f"{prefix}{instance.name} connects {len(nets)} nodes to the {len(pins)} "
                             f"ports of {instance.cell}")
        inner = None
        if scope is not None:
            inner = dict(scope)
            inner.update(assignments(line, scope))
            inner.update(assignments(instance.line, scope))
        yield from walk(subcircuits, body, dict(zip(pins, nets)), inner, f"{prefix}{instance.name}.", depth + 1)


def mos_nets(prefix, instance, nets):
    """The four nets of a MOS instance, which must have exactly four."""
    if len(nets) != 4:
        raise ValueError(f"{prefix}{instance.name} has {len(nets)} nodes, not d g s b")
    return nets


def flatten(text):
    """The MOS devices of a deck, whose first line is its title, and a count of the kit cells left out."""
    subcircuits, top = parse(text)
    devices = []
    left_out = collections.Counter()
    for prefix, instance, nets, _ in walk(subcircuits, top, {}):
        if instance.cell in MOS:
            devices.append(Device(prefix + instance.name, MOS[instance.cell], *mos_nets(prefix, instance, nets)))
        elif instance.cell not in subcircuits:
            left_out[instance.cell] += 1
    if not devices:
        raise ValueError("no sg13_lv_nmos or sg13_lv_pmos in the netlist")
    return devices, left_out


def placements(subcircuits, top, cell):
    """The name prefix of every instance of one subcircuit in a deck, such as xcore.xloop."""
    return [f"{prefix}{instance.name}." for prefix, instance, _, _ in walk(subcircuits, top, {})
            if instance.cell == cell]


def quantity(text, scope):
    """The value of a SPICE number or of a braced or quoted expression over the parameters in scope."""
    text = text.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        text = text[1:-1]
    pieces = []
    position = 0
    while position < len(text.rstrip()):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise ValueError(f"unreadable expression '{text}'")
        number, suffix, name, symbol = match.groups()
        if number is not None:
            pieces.append(repr(float(number) * SCALE.get(suffix, 1.0)))
        elif name is not None:
            if name not in scope:
                raise ValueError(f"unknown parameter {name} in '{text}'")
            pieces.append(repr(scope[name]))
        else:
            pieces.append(symbol)
        position = match.end()
    try:
        return _evaluate(ast.parse(" ".join(pieces), mode="eval").body)
    except (SyntaxError, ZeroDivisionError, OverflowError):
        raise ValueError(f"unreadable expression '{text}'") from None


def _evaluate(node):
    if isinstance(node, ast.Constant) and isinstance(node.value, float):
        return node.value
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.operand))
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.left), _evaluate(node.right))
    raise SyntaxError("not arithmetic")


def assignments(line, scope):
    """The parameters that a line sets, valued in the given scope."""
    return {name: quantity(value, scope) for name, value in ASSIGNMENT.findall(line)}


def cell_parts(subcircuits, cell):
    """The sized MOS devices of one subcircuit, flattened, and every name that each of its nets has.

    A net is known by a port name or by its dotted path at its highest level (xintegrator.share_on),
    and it also keeps the names that it takes further down (xintegrator.xshare_p.on).
    """
    if cell not in subcircuits:
        raise ValueError(f"no subcircuit {cell}")
    pins, line, body = subcircuits[cell]
    parts = []
    names = collections.defaultdict(set)
    for pin in pins:
        names["0" if pin in GROUND else pin].add(pin)

    ports = {pin: "0" if pin in GROUND else pin for pin in pins}
    for prefix, instance, nets, scope in walk(subcircuits, body, ports, assignments(line, {})):
        for node, net in zip(instance.nodes, nets):
            names[net].add(node if node in GROUND else prefix + node)
        if instance.cell in MOS:
            nets = mos_nets(prefix, instance, nets)
            values = assignments(instance.line, scope)
            if "w" not in values or "l" not in values:
                raise ValueError(f"{prefix}{instance.name} has no w or no l")
            fingers = values.get("ng", 1.0)
            if fingers < 1 or fingers != round(fingers) or values["w"] <= 0 or values["l"] <= 0:
                raise ValueError(f"{prefix}{instance.name} has w {values['w']:g}, l {values['l']:g}, "
                                 f"ng {fingers:g}")
            parts.append(Part(prefix + instance.name, MOS[instance.cell], *nets,
                              values["w"], values["l"], int(fingers)))
        elif instance.cell in subcircuits:
            inner_pins = subcircuits[instance.cell].pins
            if len(inner_pins) == len(nets):
                for pin, net in zip(inner_pins, nets):
                    names[net].add(f"{prefix}{instance.name}.{pin}")
    return parts, dict(names)


def _fit(part, other, exchanged, bound, taken):
    """How the unbound nets of an extracted device map onto a schematic device, or None if they can't."""
    local = {}
    theirs = (other.s, other.g, other.d, other.b) if exchanged else (other.d, other.g, other.s, other.b)
    for net, target in zip(part[2:6], theirs):
        if net in bound:
            if target not in bound[net]:
                return None
        elif target in taken or local.setdefault(net, target) != target:
            return None
    return local


def trace(extracted, schematic, names):
    """The schematic devices that each extracted device of one cell can be, by nets, kind and size.

    Magic writes a named net's dotted path with underscores, and such a name can stand for more than
    one schematic net. An unnamed net can be any schematic net that no named net stands for, until a
    device that fits only one way fixes it. Each extracted device gets a list of (schematic name,
    exchanged), where exchanged is None when drain and source fit either way. Schematic devices whose
    traced fingers do not add up to their ng are returned with (found, ng).
    """
    spelled = collections.defaultdict(set)
    for net, aliases in names.items():
        for alias in aliases:
            spelled[alias.replace(".", "_")].add(net)
    bound = {net: frozenset(spelled[net]) for part in extracted for net in part[2:6] if net in spelled}

    # size each extracted device against the schematic
    def same(first, second):
        return abs(first - second) <= SIZE_TOLERANCE

    sized = {part.name: [other for other in schematic
                         if other.kind == part.kind and same(other.l, part.l)
                         and same(other.w / other.ng, part.w / part.ng) and part.ng <= other.ng]
             for part in extracted}

    # learn unnamed nets from devices that fit exactly one way
    while True:
        taken = {next(iter(targets)) for targets in bound.values() if len(targets) == 1}
        fits = {}
        proposals = collections.defaultdict(set)
        for part in extracted:
            fits[part.name] = [(other, exchanged, local) for other in sized[part.name] for exchanged in (False, True)
                               if (local := _fit(part, other, exchanged, bound, taken)) is not None]
            if len({other.name for other, _, _ in fits[part.name]}) != 1:
                continue
            mappings = {tuple(sorted(local.items())) for _, _, local in fits[part.name]}
            if len(mappings) == 1:
                for net, target in fits[part.name][0][2].items():
                    proposals[net].add(target)
        claims = collections.Counter(next(iter(targets)) for targets in proposals.values() if len(targets) == 1)
        learned = {net: targets for net, targets in proposals.items()
                   if len(targets) == 1 and claims[next(iter(targets))] == 1}
        if not learned:
            break
        bound.update((net, frozenset(targets)) for net, targets in learned.items())

    # collect candidates and count fingers
    found = {}
    counts = collections.Counter()
    for part in extracted:
        ways = collections.defaultdict(set)
        for other, exchanged, _ in fits[part.name]:
            ways[other].add(exchanged and other.d != other.s)
        found[part.name] = [(other.name, ways[other].pop() if len(ways[other]) == 1 else None) for other in ways]
        if len(found[part.name]) == 1:
            counts[found[part.name][0][0]] += part.ng
    uneven = {other.name: (counts[other.name], other.ng) for other in schematic if counts[other.name] != other.ng}
    return found, uneven


def drawn_cells(config):
    """The schematic files of each cell that a signoff configuration lists with a layout."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    cells = {}
    for cell in data.get("cell", []):
        if "layout" not in cell:
            continue
        files = cell.get("schematic")
        files = [files] if isinstance(files, str) else files
        if not files or not all(isinstance(name, str) for name in files) or not isinstance(cell.get("name"), str):
            raise ValueError(f"{config}: a drawn cell has no name or no schematic files")
        cells[cell["name"]] = files
    return cells


def schematic_names(subcircuits, top, cells):
    """Trace each drawn cell in a deck to its schematic, print a summary, and name each placed device.

    Returns {device: [(schematic name, exchanged)]} for every device inside a drawn cell.
    """
    naming = {}
    for cell, files in sorted(cells.items()):
        if cell not in subcircuits:
            continue
        print(f"stress: tracing {cell} to " + ", ".join(files))
        extracted, _ = cell_parts(subcircuits, cell)
        reference, names = cell_parts(parse(f"* {cell}\n" + "\n".join(read_deck(name) for name in files))[0], cell)
        if not extracted or not reference:
            raise ValueError(f"{cell} has {len(extracted)} extracted and {len(reference)} schematic MOS devices")
        found, uneven = trace(extracted, reference, names)

        # summarize the match
        kinds = collections.Counter(min(len(fits), 2) for fits in found.values())
        print(f"stress: {cell}: {len(extracted)} extracted devices, {kinds[1]} traced to one of {len(reference)} "
              f"schematic devices, {kinds[2]} ambiguous, {kinds[0]} with no schematic device")
        for name in sorted(found, key=natural):
            if len(found[name]) > 1:
                print(f"stress: {cell}: {name} is ambiguous: " + alternatives(other for other, _ in found[name]))
            elif not found[name]:
                print(f"stress: {cell}: {name} has no schematic device")
        candidates = {other for fits in found.values() if len(fits) > 1 for other, _ in fits}
        for name in sorted(uneven, key=natural):
            note = ", a candidate of an ambiguous device" if name in candidates else ""
            print(f"stress: {cell}: {name} has {uneven[name][0]} of its {uneven[name][1]} fingers traced{note}")

        for prefix in placements(subcircuits, top, cell):
            for name, fits in found.items():
                naming[prefix + name] = [(prefix + other, exchanged) for other, exchanged in fits]
    return naming


def natural(name):
    """A sort key that puts x9 before x10."""
    return [int(piece) if piece.isdigit() else piece for piece in re.split(r"(\d+)", name)]


def alternatives(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " or " + names[-1]


def schematic_label(name, term, naming):
    """What the report adds after a device's term: its schematic name and term, or why there is none."""
    if name not in naming:
        return ""
    fits = naming[name]
    if not fits:
        return ", no schematic device"
    if len(fits) > 1:
        return ", ambiguous: " + alternatives(other for other, _ in fits)
    other, exchanged = fits[0]
    if term in ("gs", "gd") and exchanged is None:
        term = "gs or gd"
    elif term in ("gs", "gd") and exchanged:
        term = "gd" if term == "gs" else "gs"
    return f", schematic {other} {term}"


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


def worst_devices(table, naming, count=10):
    """The first rows of a worst-first table that name a new device, fingers of one schematic device being one."""
    shown = set()
    rows = []
    for name, term, value in table:
        fits = naming.get(name, [])
        key = fits[0][0] if len(fits) == 1 else name
        if key not in shown:
            shown.add(key)
            rows.append((name, term, value))
        if len(rows) == count:
            break
    return rows


def report(folder, config):
    deck = folder / "run.sp"
    print(f"stress: reading {deck} and its includes")
    text = read_deck(deck)
    devices, left_out = flatten(text)
    kinds = collections.Counter(device.kind for device in devices)
    print(f"stress: {kinds['n']} nmos and {kinds['p']} pmos devices")
    if left_out:
        print("stress: left out " + ", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items())))
    naming = schematic_names(*parse(text), drawn_cells(config))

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
    print(f"stress: worst {name} {term} {value:.4f} V held from {start * 1e9:.1f} ns"
          + schematic_label(name, term, naming))

    for rank, (name, term, value) in enumerate(worst_devices(table, naming), 1):
        print(f"stress: {rank:2d} {name} {term} {value:.4f} V" + schematic_label(name, term, naming))
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/hears.toml",
                        help="signoff configuration whose drawn cells are traced to their schematics")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stress: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        return report(Path(folder), arguments.config)
    except (OSError, ValueError) as error:
        sys.stdout.flush()
        print(f"stress: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

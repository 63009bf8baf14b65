"""Tests of the device-stress measurement."""

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import stress_math  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NS = 1e-9

NETLIST = """HEARS stress, two levels
.control
save all
let x = 1
.endc
vdd vdd 0 1.2
xtop in out vdd 0 pair
.subckt pair a y vdd vss
* the inverter is defined below
xinv a mid vdd vss inverter ; first stage
xn2 y mid
* a comment inside a continued line
+ vss vss sg13_lv_nmos w=1u l=0.13u
xload y vss cap_cmim w=2u l=2u
.ends pair
.subckt inverter in out vdd vss wn=1u
XN out in tail gnd sg13_lv_nmos w={wn} l=0.13u
xt tail in vss vss sg13_lv_nmos w={wn} l=0.13u
xP out in
+ vdd vdd sg13_lv_pmos w={ 2 * wn } l = 0.13u
.ends inverter
.end
"""


def write_raw(path, time, nodes, bare=False, plotname="Transient Analysis", currents=()):
    """An ngspice ASCII raw file of one plot, added to what the file holds."""
    names = [(name if bare else f"v({name})", "voltage") for name in nodes]
    names += [(f"i({name})", "current") for name in currents]
    columns = [numpy.asarray(time)] + [numpy.asarray(values) for values in nodes.values()]
    columns += [numpy.zeros(len(time)) for _ in currents]
    lines = ["Title: * test", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names, 1)]
    lines.append("Values:")
    for point in range(len(time)):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]] + [""]
    with open(path, "a") as handle:
        handle.write("\n".join(lines) + "\n")


def constant(levels, end=1 * NS):
    """Time and node voltages that hold the given levels."""
    time = numpy.array([0.0, 0.4 * end, end])
    return time, {name: numpy.full(3, level) for name, level in levels.items()}


def terms(kind, drain, gate, source, bulk):
    """Each term of one device on constant terminals."""
    device = stress_math.Device("xm", kind, "d", "g", "s", "b")
    time, voltages = constant({"d": drain, "g": gate, "s": source, "b": bulk})
    return {term: value for _, term, value in stress_math.stress([device], time, voltages)}


class Flattening(unittest.TestCase):
    def test_two_levels(self):
        print("stress_math: ports mapped, internal nodes prefixed, cells defined after use")
        devices, left_out = stress_math.flatten(NETLIST)
        found = {device.name: (device.kind, device.d, device.g, device.s, device.b) for device in devices}
        self.assertEqual(found, {
            "xtop.xinv.xn": ("n", "xtop.mid", "in", "xtop.xinv.tail", "0"),
            "xtop.xinv.xt": ("n", "xtop.xinv.tail", "in", "0", "0"),
            "xtop.xinv.xp": ("p", "xtop.mid", "in", "vdd", "vdd"),
            "xtop.xn2": ("n", "out", "xtop.mid", "0", "0"),
        })
        self.assertEqual(dict(left_out), {"cap_cmim": 1})

    def test_extracted_names(self):
        print("stress_math: extracted devices with generic names, upper case and odd node names")
        text = ("* extracted\nXcell A VDD 0 layout\n.subckt layout in vdd vss params: scale=1\n"
                "X0 a_n12_40# in VSS VSS sg13_lv_nmos ad=0.1p as=0.1p w=0.5u l=0.13u\n"
                "X1 a_n12_40# IN vdd vdd sg13_lv_pmos ad=0.2p as=0.2p w=1u l=0.13u\n.ends\n")
        devices, _ = stress_math.flatten(text)
        self.assertEqual(devices, [stress_math.Device("xcell.x0", "n", "xcell.a_n12_40#", "a", "0", "0"),
                                   stress_math.Device("xcell.x1", "p", "xcell.a_n12_40#", "a", "vdd", "vdd")])

    def test_title_is_not_a_line(self):
        print("stress_math: the first line is the title, even when it reads like an instance")
        devices, _ = stress_math.flatten("xa d g s b sg13_lv_nmos\nxb d g s b sg13_lv_pmos\n")
        self.assertEqual([device.name for device in devices], ["xb"])

    def test_included_cells(self):
        print("stress_math: a relative include is read in, an absolute one is not")
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "run.sp").write_text("* run\n.lib /nowhere/corner.lib mos_tt\n.include /nowhere/models.lib\n"
                                              ".include cells.spice\nxa p q 0 pair\n")
            Path(folder, "cells.spice").write_text(".subckt pair a b vss\nxm a b vss vss sg13_lv_nmos\n.ends\n")
            devices, _ = stress_math.flatten(stress_math.read_deck(Path(folder, "run.sp")))
        self.assertEqual(devices, [stress_math.Device("xa.xm", "n", "p", "q", "0", "0")])

    def test_bad_netlists_fail(self):
        print("stress_math: no MOS device, a three-node MOS, wrong port counts and open subcircuits fail")
        for text in ("* none\nxc a b cap_cmim w=1u l=1u\nr1 a b 1k\n",
                     "",
                     "* three nodes\nxm d g s sg13_lv_nmos\n",
                     "* ports\n.subckt pair a b\nxm a b a b sg13_lv_nmos\n.ends\nxp a b c pair\n",
                     "* open\n.subckt pair a b\nxm a b a b sg13_lv_nmos\nxp a b pair\n",
                     "* twice\n.subckt pair a b\n.ends\n.subckt pair a b\n.ends\nxm a b a b sg13_lv_nmos\n"):
            with self.assertRaises(ValueError):
                stress_math.flatten(text)

    def test_missing_include_fails(self):
        print("stress_math: a missing included file fails")
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "run.sp").write_text("* run\n.include cells.spice\n")
            with self.assertRaises(OSError):
                stress_math.read_deck(Path(folder, "run.sp"))
            with self.assertRaises(OSError):
                stress_math.read_deck(Path(folder, "absent.sp"))


def sense_trace():
    """The traced devices of the sense cell's case pair."""
    extracted = stress_math.parse("* extracted\n" + (CASES / "stress_trace_extracted.spice").read_text())[0]
    schematic = stress_math.parse("* schematic\n" + (CASES / "stress_trace_schematic.spice").read_text())[0]
    parts, _ = stress_math.cell_parts(extracted, "sense")
    reference, names = stress_math.cell_parts(schematic, "sense")
    return stress_math.trace(parts, reference, names)


def chain(names):
    """Four equal NMOS devices in a chain from in to out, as sized parts on the given inner nets."""
    nets = ["in", *names, "out"]
    return [stress_math.Part(f"x{index}", "n", nets[index + 1], nets[index], "vss", "vss", 1e-6, 1.3e-7, 1)
            for index in range(4)]


class Quantities(unittest.TestCase):
    def test_numbers_and_expressions(self):
        print("stress_math: 0.13u, 1meg, 5f and {wp / 2} with wp = 1u read as SPICE does")
        self.assertAlmostEqual(stress_math.quantity("0.13u", {}), 1.3e-7, delta=1e-20)
        self.assertAlmostEqual(stress_math.quantity("1meg", {}), 1e6, delta=1e-6)
        self.assertAlmostEqual(stress_math.quantity("5f", {}), 5e-15, delta=1e-27)
        self.assertAlmostEqual(stress_math.quantity("2.5e-7", {}), 2.5e-7, delta=1e-20)
        self.assertAlmostEqual(stress_math.quantity("{wp / 2}", {"wp": 1e-6}), 5e-7, delta=1e-20)
        self.assertAlmostEqual(stress_math.quantity("{ 2 * (wp - 0.25u) }", {"wp": 1e-6}), 1.5e-6, delta=1e-20)
        self.assertAlmostEqual(stress_math.quantity("'-wp'", {"wp": 1e-6}), -1e-6, delta=1e-20)

    def test_bad_expressions_fail(self):
        print("stress_math: an unknown parameter, a dangling operator or a call fails")
        for text, scope in (("{wq}", {"wp": 1e-6}), ("{wp +}", {"wp": 1e-6}), ("{1u / 0}", {}),
                            ("{__import__('os')}", {}), ("{wp(2)}", {"wp": 1.0}), ("1u;", {}), ("", {})):
            with self.assertRaises(ValueError, msg=text):
                stress_math.quantity(text, scope)


class CellParts(unittest.TestCase):
    def test_sizes_through_parameters(self):
        print("stress_math: inner widths follow a default and an instance's own value")
        wider = NETLIST.replace("xinv a mid vdd vss inverter", "xinv a mid vdd vss inverter wn=3u")
        subcircuits, _ = stress_math.parse(wider)
        parts, names = stress_math.cell_parts(subcircuits, "pair")
        widths = {part.name: part.w for part in parts}
        self.assertEqual(set(widths), {"xinv.xn", "xinv.xt", "xinv.xp", "xn2"})
        self.assertAlmostEqual(widths["xinv.xp"], 6e-6, delta=1e-18)
        self.assertAlmostEqual(widths["xinv.xn"], 3e-6, delta=1e-18)
        self.assertAlmostEqual(widths["xn2"], 1e-6, delta=1e-18)
        parts, _ = stress_math.cell_parts(stress_math.parse(NETLIST)[0], "pair")
        self.assertAlmostEqual({part.name: part.w for part in parts}["xinv.xp"], 2e-6, delta=1e-18)
        print("stress_math: nets keep their top name and every name they take below")
        found = {part.name: part[2:6] for part in parts}
        self.assertEqual(found["xinv.xn"], ("mid", "a", "xinv.tail", "0"))
        self.assertEqual(names["mid"], {"mid", "xinv.out"})
        self.assertEqual(names["xinv.tail"], {"xinv.tail"})

    def test_unsized_devices_fail(self):
        print("stress_math: a MOS device with no width, zero fingers or an unknown cell fails")
        for text in ("* t\n.subckt c a b\nxm a b a b sg13_lv_nmos l=0.13u\n.ends\n",
                     "* t\n.subckt c a b\nxm a b a b sg13_lv_nmos w=1u l=0.13u ng=0\n.ends\n",
                     "* t\n.subckt c a b\nxm a b a b sg13_lv_nmos w={wx} l=0.13u\n.ends\n",
                     "* t\n.subckt d a b\n.ends\n"):
            with self.assertRaises(ValueError, msg=text):
                stress_math.cell_parts(stress_math.parse(text)[0], "c")


class Tracing(unittest.TestCase):
    def test_unique_match_and_fingers(self):
        print("stress_math: each finger of xinp, one with drain and source exchanged, traces to xinp")
        found, uneven = sense_trace()
        self.assertEqual(found["x0"], [("xinp", False)])
        self.assertEqual(found["x1"], [("xinp", True)])
        self.assertEqual(found["x4"], [("xtail", False)])
        self.assertNotIn("xinp", uneven)
        self.assertEqual(found["x13"], [("xbufp.xp2", True)])
        print("stress_math: a buffer's inner net traces through its dotted name written with underscores")
        self.assertEqual(found["x10"], [("xbufp.xn1", False)])
        self.assertEqual(found["x12"], [("xbufp.xn2", False)])

    def test_mirror_pair(self):
        print("stress_math: equal loads xlnp and xlpp are told apart by their nets alone")
        found, _ = sense_trace()
        self.assertEqual(found["x8"], [("xlpp", False)])
        self.assertEqual(found["x9"], [("xlnp", False)])
        self.assertEqual(found["x2"], [("xinn", False)])

    def test_ambiguous(self):
        print("stress_math: dummies on unnamed open drains are ambiguous and keep both candidates")
        found, uneven = sense_trace()
        for name in ("x5", "x6"):
            self.assertEqual(sorted(other for other, _ in found[name]), ["xdml", "xdmr"])
        self.assertEqual(uneven["xdml"], (0, 1))

    def test_missing_devices(self):
        print("stress_math: a schematic device with no extracted one and an extra layout dummy are reported")
        found, uneven = sense_trace()
        self.assertEqual(uneven["xkeep"], (0, 1))
        self.assertEqual(found["x7"], [])
        self.assertEqual(set(uneven), {"xkeep", "xdml", "xdmr"})

    def test_unnamed_net_is_learned(self):
        print("stress_math: an unnamed net takes its schematic net from the one device that fits it")
        reference = chain(["n1", "n2", "n3"])
        names = {net: {net} for net in ("in", "n1", "n2", "n3", "out", "vss")}
        extracted = chain(["a_1#", "a_2#", "a_3#"])
        found, uneven = stress_math.trace(list(reversed(extracted)), reference, names)
        self.assertEqual({name: [other for other, _ in fits] for name, fits in found.items()},
                         {"x0": ["x0"], "x1": ["x1"], "x2": ["x2"], "x3": ["x3"]})
        self.assertEqual(uneven, {})
        print("stress_math: without a named end the same chain stays ambiguous")
        names = {net: {net} for net in ("n1", "n2", "n3", "vss")}
        found, _ = stress_math.trace(extracted, reference, names)
        self.assertGreater(len(found["x1"]), 1)

    def test_size_and_kind_decide(self):
        print("stress_math: a finger 5 nm wider, a longer channel or the other kind does not fit")
        reference = [stress_math.Part("xa", "n", "d", "g", "s", "vss", 2e-6, 1.3e-7, 2)]
        names = {net: {net} for net in ("d", "g", "s", "vss")}
        for part, fits in ((("n", 1e-6, 1.3e-7), True), (("n", 1.005e-6, 1.3e-7), False),
                           (("n", 1e-6, 1.5e-7), False), (("p", 1e-6, 1.3e-7), False)):
            kind, width, length = part
            extracted = [stress_math.Part("x0", kind, "d", "g", "s", "vss", width, length, 1)]
            found, uneven = stress_math.trace(extracted, reference, names)
            self.assertEqual(found["x0"], [("xa", False)] if fits else [], msg=str(part))
            self.assertEqual(uneven, {"xa": (1 if fits else 0, 2)})

    def test_labels(self):
        print("stress_math: labels give the schematic term, the candidates, or none")
        naming = {"xl.x1": [("xl.xa", True)], "xl.x2": [("xl.xa", False)], "xl.x3": [("xl.xa", None)],
                  "xl.x4": [("xl.xa", False), ("xl.xb", False), ("xl.xc", False)], "xl.x5": []}
        self.assertEqual(stress_math.schematic_label("xl.x1", "gs", naming), ", schematic xl.xa gd")
        self.assertEqual(stress_math.schematic_label("xl.x1", "gd", naming), ", schematic xl.xa gs")
        self.assertEqual(stress_math.schematic_label("xl.x1", "gb_off", naming), ", schematic xl.xa gb_off")
        self.assertEqual(stress_math.schematic_label("xl.x2", "gs", naming), ", schematic xl.xa gs")
        self.assertEqual(stress_math.schematic_label("xl.x3", "gd", naming), ", schematic xl.xa gs or gd")
        self.assertEqual(stress_math.schematic_label("xl.x3", "ds", naming), ", schematic xl.xa ds")
        self.assertEqual(stress_math.schematic_label("xl.x4", "ds", naming), ", ambiguous: xl.xa, xl.xb or xl.xc")
        self.assertEqual(stress_math.schematic_label("xl.x5", "ds", naming), ", no schematic device")
        self.assertEqual(stress_math.schematic_label("xother", "ds", naming), "")

    def test_fingers_listed_once(self):
        print("stress_math: two fingers of one device list once, at the higher value, whichever comes first")
        naming = {"x1": [("xa", False)], "x2": [("xa", True)], "x3": [("xb", False)]}
        for first, second in (("x1", "x2"), ("x2", "x1")):
            table = [(first, "gs", 1.4), (second, "gd", 1.3), ("x3", "ds", 1.2), ("x9", "ds", 1.1)]
            self.assertEqual(stress_math.worst_devices(table, naming),
                             [(first, "gs", 1.4), ("x3", "ds", 1.2), ("x9", "ds", 1.1)])
        table = [(f"x{index}", "ds", 2.0 - index / 100) for index in range(20)]
        self.assertEqual(len(stress_math.worst_devices(table, {})), 10)


class Configuration(unittest.TestCase):
    def test_drawn_cells(self):
        print("stress_math: only cells with a layout are traced, each with its schematic files")
        self.assertEqual(stress_math.drawn_cells(CASES / "stress_trace.toml"),
                         {"sense": ["tests/cases/stress_trace_schematic.spice"]})

    def test_bad_configurations_fail(self):
        print("stress_math: a drawn cell with no schematic, garbled TOML or no file fails")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "config.toml")
            for text in ('[[cell]]\nname = "sense"\nlayout = "a.gds"\n',
                         '[[cell]]\nname = "sense"\nlayout = "a.gds"\nschematic = []\n',
                         '[[cell]]\nname = "sense"\nlayout = "a.gds"\nschematic = "a.spice\n'):
                path.write_text(text)
                with self.assertRaises(ValueError, msg=text):
                    stress_math.drawn_cells(path)
            with self.assertRaises(OSError):
                stress_math.drawn_cells(Path(folder, "absent.toml"))


class HeldLevel(unittest.TestCase):
    def pulse(self, width, top=1.5, base=1.0):
        time = numpy.array([0.0, 1.0, 1.001, 1.0 + width - 0.001, 1.0 + width, 2.0]) * NS
        return time, numpy.array([base, base, top, top, base, base])

    def test_short_spike_is_left_out(self):
        print("stress_math: a 1.5 V spike of 0.05 ns on 1.0 V gives 1.0 V")
        self.assertAlmostEqual(stress_math.held_level(*self.pulse(0.05))[0], 1.0, delta=1e-3)

    def test_plateau_counts(self):
        print("stress_math: a 1.5 V plateau of 0.2 ns gives 1.5 V, and so does one at -1.5 V")
        self.assertAlmostEqual(stress_math.held_level(*self.pulse(0.2))[0], 1.5, delta=1e-3)
        time, values = self.pulse(0.2, -1.5, -1.0)
        self.assertAlmostEqual(stress_math.held_level(time, values)[0], 1.5, delta=1e-3)

    def test_window_is_a_tenth_of_a_nanosecond(self):
        print("stress_math: 0.15 ns counts and 0.07 ns does not, so the window is neither doubled nor halved")
        self.assertAlmostEqual(stress_math.held_level(*self.pulse(0.15))[0], 1.5, delta=1e-3)
        self.assertAlmostEqual(stress_math.held_level(*self.pulse(0.07))[0], 1.0, delta=1e-3)

    def test_exact_on_ramps(self):
        print("stress_math: a 0-1-0 V triangle of 1 ns up and 0.5 ns down holds 0.9333 V from 0.9333 ns")
        level, start = stress_math.held_level(numpy.array([0.0, 1.0, 1.5]) * NS, [0.0, 1.0, 0.0])
        self.assertAlmostEqual(level, 2.8 / 3, places=9)
        self.assertAlmostEqual(start / NS, 2.8 / 3, places=9)
        level, start = stress_math.held_level(numpy.array([0.0, 0.5, 1.5]) * NS, [0.0, 1.0, 0.0])
        self.assertAlmostEqual(level, 2.8 / 3, places=9)
        self.assertAlmostEqual(start / NS, 0.5 - 0.1 / 3, places=9)
        print("stress_math: more samples on the same ramps change nothing")
        time = numpy.array([0.0, 0.5, 0.9, 0.95, 1.0, 1.2, 1.5])
        level, start = stress_math.held_level(time * NS, numpy.interp(time, [0.0, 1.0, 1.5], [0.0, 1.0, 0.0]))
        self.assertAlmostEqual(level, 2.8 / 3, places=9)
        self.assertAlmostEqual(start / NS, 2.8 / 3, places=9)

    def test_dip_inside_the_window(self):
        print("stress_math: a 0.6 V dip between a 1 V rise and fall holds the level to 39/43 V")
        time = numpy.array([0.0, 1.0, 1.03, 1.06, 2.06]) * NS
        level, start = stress_math.held_level(time, [0.0, 1.0, 0.6, 1.0, 0.0])
        self.assertAlmostEqual(level, 39 / 43, places=9)
        self.assertAlmostEqual(start / NS, 39 / 43, places=9)

    def test_steps_at_repeated_times(self):
        print("stress_math: steps written as two points at one time keep 0.2 ns at 1.5 V and drop 0.05 ns")
        for width, expected in ((0.2, 1.5), (0.05, 1.0)):
            time = numpy.array([0.0, 1.0, 1.0, 1.0 + width, 1.0 + width, 2.0]) * NS
            level, _ = stress_math.held_level(time, [1.0, 1.0, 1.5, 1.5, 1.0, 1.0])
            self.assertAlmostEqual(level, expected, delta=1e-3)

    def test_zero_crossing_between_samples(self):
        print("stress_math: -1.2 to 1.2 V in one 1 ns step holds 0.96 V, not 1.2 V")
        level, start = stress_math.held_level(numpy.array([0.0, 1.0]) * NS, [-1.2, 1.2])
        self.assertAlmostEqual(level, 0.96, places=9)

    def test_sign_changes_inside_the_window(self):
        print("stress_math: 1 V of either sign, changing every 0.03 ns, holds no more than a 0.2 V base")
        time = numpy.concatenate(([0.0, 0.99], 1.0 + 0.03 * numpy.arange(7), [1.21, 2.0])) * NS
        values = [0.2, 0.2, 1.0, -1.0, 1.0, -1.0, 1.0, -1.0, 1.0, 0.2, 0.2]
        self.assertAlmostEqual(stress_math.held_level(time, values)[0], 0.2, places=9)

    def test_bad_waveforms_fail(self):
        print("stress_math: a run shorter than the window, a length mismatch or time running back fails")
        with self.assertRaises(ValueError):
            stress_math.held_level([0.0, 0.05 * NS], [1.0, 1.0])
        with self.assertRaises(ValueError):
            stress_math.held_level([0.0, 1 * NS, 2 * NS], [1.0, 1.0])
        with self.assertRaises(ValueError):
            stress_math.held_level([0.0], [1.0])
        with self.assertRaises(ValueError):
            stress_math.held_level([0.0, 1 * NS, 0.5 * NS, 2 * NS], [1.0, 1.0, 1.0, 1.0])


class Terms(unittest.TestCase):
    def test_nmos_terms(self):
        print("stress_math: nmos d 1.0, g 1.2, s 0.1 gives gs 1.1, gd 0.2, ds 0.9 and is on")
        found = terms("n", 1.0, 1.2, 0.1, 0.0)
        self.assertEqual(set(found), set(stress_math.TERMS))
        self.assertAlmostEqual(found["gs"], 1.1, places=9)
        self.assertAlmostEqual(found["gd"], 0.2, places=9)
        self.assertAlmostEqual(found["ds"], 0.9, places=9)
        self.assertEqual(found["gb_off"], 0.0)

    def test_pmos_terms(self):
        print("stress_math: pmos d 0.2, g 0, s 1.2 gives gs 1.2, gd 0.2, ds 1.0 and is on")
        found = terms("p", 0.2, 0.0, 1.2, 1.2)
        self.assertAlmostEqual(found["gs"], 1.2, places=9)
        self.assertAlmostEqual(found["gd"], 0.2, places=9)
        self.assertAlmostEqual(found["ds"], 1.0, places=9)
        self.assertEqual(found["gb_off"], 0.0)

    def test_gate_bulk_only_while_off(self):
        print("stress_math: nmos gate at 2.3 V counts against bulk with its channel at 2.2 V, not at 1.1 V")
        self.assertEqual(terms("n", 1.1, 2.3, 1.1, 0.0)["gb_off"], 0.0)
        self.assertAlmostEqual(terms("n", 2.2, 2.3, 2.2, 0.0)["gb_off"], 2.3, places=9)
        print("stress_math: pmos gate above its source counts, below it does not")
        self.assertAlmostEqual(terms("p", 0.0, 1.3, 1.2, 0.5)["gb_off"], 0.8, places=9)
        self.assertEqual(terms("p", 0.0, 0.0, 1.2, 1.2)["gb_off"], 0.0)

    def test_off_threshold(self):
        print("stress_math: 0.25 V of drive is off and 0.35 V is on, for both kinds")
        self.assertAlmostEqual(terms("n", 2.05, 2.3, 2.05, 0.0)["gb_off"], 2.3, places=9)
        self.assertEqual(terms("n", 1.95, 2.3, 1.95, 0.0)["gb_off"], 0.0)
        self.assertAlmostEqual(terms("p", 0.25, 0.0, 0.25, 1.2)["gb_off"], 1.2, places=9)
        self.assertEqual(terms("p", 0.35, 0.0, 0.35, 1.2)["gb_off"], 0.0)

    def test_either_channel_end_turns_on(self):
        print("stress_math: drive toward the drain alone keeps the device on")
        self.assertEqual(terms("n", 0.2, 1.0, 0.9, 0.0)["gb_off"], 0.0)
        self.assertEqual(terms("n", 0.9, 1.0, 0.2, 0.0)["gb_off"], 0.0)
        self.assertEqual(terms("p", 1.0, 0.2, 0.3, 1.2)["gb_off"], 0.0)
        self.assertEqual(terms("p", 0.3, 0.2, 1.0, 1.2)["gb_off"], 0.0)

    def test_off_time_must_hold(self):
        print("stress_math: off for 1 ns counts 2.3 V, off for 0.05 ns counts nothing")
        device = stress_math.Device("xm", "n", "d", "g", "d", "0")
        time = numpy.array([0.0, 1.0, 1.001, 1.049, 1.05, 2.0]) * NS
        for width, channel, expected in ((1.0, [2.2, 2.2, 2.2, 2.2, 1.1, 1.1], 2.3),
                                         (0.05, [1.1, 1.1, 2.2, 2.2, 1.1, 1.1], 0.0)):
            voltages = {"d": numpy.array(channel), "g": numpy.full(6, 2.3)}
            found = {term: value for _, term, value in stress_math.stress([device], time, voltages)}
            self.assertAlmostEqual(found["gb_off"], expected, delta=1e-3, msg=f"off for {width} ns")


class Worst(unittest.TestCase):
    def test_both_orders(self):
        print("stress_math: the worse device comes first whichever way round")
        devices = [stress_math.Device("xa", "n", "da", "g", "0", "0"),
                   stress_math.Device("xb", "n", "db", "g", "0", "0")]
        for high, low in (("da", "db"), ("db", "da")):
            time, voltages = constant({high: 1.25, low: 1.2, "g": 0.1})
            table = stress_math.stress(devices, time, voltages)
            worst = "xa" if high == "da" else "xb"
            self.assertEqual(table[0][:2], (worst, "ds"))
            self.assertAlmostEqual(table[0][2], 1.25, places=9)
            self.assertEqual(len(table), 8)
            self.assertEqual([row[2] for row in table], sorted((row[2] for row in table), reverse=True))
            self.assertEqual(table[1][:2], ("xb" if worst == "xa" else "xa", "ds"))
            self.assertAlmostEqual(table[1][2], 1.2, places=9)

    def test_missing_node_fails(self):
        print("stress_math: a device node missing from the waveforms fails, ground does not")
        devices = [stress_math.Device("xa", "n", "d", "g", "0", "0")]
        time, voltages = constant({"d": 1.0})
        with self.assertRaisesRegex(ValueError, r"\bg\b"):
            stress_math.stress(devices, time, voltages)
        with self.assertRaises(ValueError):
            stress_math.stress([], time, voltages)


class RawFiles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name, "stress.raw")
        self.time = numpy.array([0.0, 0.1, 0.25, 1.0]) * NS
        self.nodes = {"xcore.top_p": numpy.array([0.0, 0.3, 0.6, 1.2]), "vdd": numpy.array([1.2, 1.2, 1.2, 1.2])}

    def tearDown(self):
        self.folder.cleanup()

    def check(self):
        time, voltages = stress_math.read_raw(self.path)
        self.assertTrue(numpy.allclose(time, self.time, rtol=1e-14, atol=0))
        self.assertEqual(set(voltages), set(self.nodes))
        for name, values in self.nodes.items():
            self.assertTrue(numpy.allclose(voltages[name], values, rtol=1e-14, atol=0))

    def test_ascii_names_either_way(self):
        print("stress_math: v(node) and bare node names read alike, currents are left out")
        write_raw(self.path, self.time, self.nodes, currents=["vdd"])
        self.check()
        self.path.unlink()
        write_raw(self.path, self.time, self.nodes, bare=True)
        self.check()

    def test_transient_plot_is_chosen(self):
        print("stress_math: an operating point ahead of the transient is passed over")
        write_raw(self.path, [0.0, 0.0], {"vdd": [0.5, 0.5]}, plotname="Operating Point")
        write_raw(self.path, self.time, self.nodes)
        self.check()

    def test_binary(self):
        print("stress_math: a binary raw file reads like the ASCII one")
        header = ["Title: * test", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 3",
                  f"No. Points: {len(self.time)}", "Variables:", "\t0\ttime\ttime", "\t1\tv(xcore.top_p)\tvoltage",
                  "\t2\tv(vdd)\tvoltage", "Binary:"]
        table = numpy.column_stack([self.time, *self.nodes.values()]).astype("<f8")
        self.path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())
        self.check()
        self.path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes()[:-8])
        with self.assertRaises(ValueError):
            stress_math.read_raw(self.path)

    def test_garbled_files_fail(self):
        print("stress_math: a bad number, a short table, a wrong count, no transient or no file fails")
        write_raw(self.path, self.time, self.nodes)
        good = self.path.read_text()
        garbled = [good.replace("1.200000000000000e+00", "1.2000x0000000000e+00", 1),
                   good.rstrip().rsplit("\n", 1)[0] + "\n",
                   good.replace("No. Variables: 3", "No. Variables: 4"),
                   good.replace("No. Points: 4", "No. Points: 5"),
                   good.replace("Transient Analysis", "AC Analysis"),
                   good.replace("Flags: real", "Flags: complex"),
                   good.replace("\t0\ttime\ttime", "\t0\tfrequency\tfrequency"),
                   good.replace(" 3\t", " 7\t"),
                   good.replace("1.200000000000000e+00", "nan", 1),
                   good.split("Values:")[0],
                   ""]
        for number, text in enumerate(garbled):
            self.path.write_text(text)
            with self.assertRaises(ValueError, msg=f"garbled file {number}"):
                stress_math.read_raw(self.path)
        self.path.unlink()
        with self.assertRaises(OSError):
            stress_math.read_raw(self.path)


class Script(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        (self.path / "run.sp").write_text(
            "* run at tt\n.lib /nowhere/cornerMOSlv.lib mos_tt\n.include cells.spice\n"
            "xcore in out vdd 0 pair\nvdd vdd 0 1.2\n.end\n")
        (self.path / "cells.spice").write_text(
            ".subckt pair a y vdd vss\nxinv a y vdd vss inverter\nxcap y vss cap_cmim w=1u l=1u\n.ends\n"
            ".subckt inverter in out vdd vss\nxmn out in vss vss sg13_lv_nmos\n"
            "xmp out in vdd vdd sg13_lv_pmos\n.ends\n")
        time = numpy.array([0.0, 50.0, 50.01, 80.0, 80.01, 100.0]) * NS
        nodes = {"in": numpy.full(6, 0.1), "out": numpy.array([0.0, 0.0, 1.25, 1.25, 0.0, 0.0]),
                 "vdd": numpy.full(6, 1.2)}
        write_raw(self.path / "stress.raw", time, nodes)

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *arguments):
        environment = dict(os.environ, SIGNOFF_DIR=str(self.path))
        return subprocess.run([sys.executable, "benches/stress_math.py", *arguments], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)

    def test_figure_and_worst(self):
        print("stress_math: the script prints stress_v and names the worst device and term")
        done = self.run_script()
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        self.assertIn("stress_v = 1.2500", lines)
        self.assertIn("stress: worst xcore.xinv.xmn ds 1.2500 V held from 50.0 ns", lines)
        self.assertEqual([line for line in lines if " = " in line], ["stress_v = 1.2500"])
        self.assertIn("stress: left out 1 cap_cmim", lines)
        self.assertEqual([line for line in lines if line.startswith("stress:  ")],
                         ["stress:  1 xcore.xinv.xmn ds 1.2500 V", "stress:  2 xcore.xinv.xmp ds 1.2000 V"])

    def test_extracted_cell_is_traced(self):
        print("stress_math: devices of a drawn cell are named by their schematic devices as well")
        (self.path / "run.sp").write_text("* run at tt\n.include cells.spice\n"
                                          "xcore inp inn outp outn clk vdd 0 sense\nvdd vdd 0 1.2\n.end\n")
        (self.path / "cells.spice").write_text((CASES / "stress_trace_extracted.spice").read_text())
        devices, _ = stress_math.flatten(stress_math.read_deck(self.path / "run.sp"))
        nodes = {net for device in devices for net in device[2:] if net != "0"}
        time = numpy.array([0.0, 50.0, 50.01, 80.0, 80.01, 100.0]) * NS
        levels = {"vdd": numpy.full(6, 1.2), "xcore.a_12_40#": numpy.full(6, 1.22),
                  "outp": numpy.array([0.0, 0.0, 1.25, 1.25, 0.0, 0.0])}
        (self.path / "stress.raw").unlink()
        write_raw(self.path / "stress.raw", time, {node: levels.get(node, numpy.zeros(6)) for node in sorted(nodes)})
        done = self.run_script("--config", "tests/cases/stress_trace.toml")
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        self.assertIn("stress: sense: 18 extracted devices, 15 traced to one of 16 schematic devices, "
                      "2 ambiguous, 1 with no schematic device", lines)
        self.assertIn("stress: sense: x5 is ambiguous: xdml or xdmr", lines)
        self.assertIn("stress: sense: x7 has no schematic device", lines)
        self.assertIn("stress: sense: xkeep has 0 of its 1 fingers traced", lines)
        self.assertIn("stress: sense: xdml has 0 of its 1 fingers traced, a candidate of an ambiguous device", lines)
        self.assertIn("stress_v = 1.2500", lines)
        self.assertIn("stress: worst xcore.x12 gd 1.2500 V held from 50.0 ns, schematic xcore.xbufp.xn2 gd", lines)
        listed = [line for line in lines if re.match(r"stress: +\d+ xcore", line)]
        self.assertEqual(listed[:3], ["stress:  1 xcore.x12 gd 1.2500 V, schematic xcore.xbufp.xn2 gd",
                                      "stress:  2 xcore.x13 gs 1.2500 V, schematic xcore.xbufp.xp2 gd",
                                      "stress:  3 xcore.x5 gd 1.2200 V, ambiguous: xcore.xdml or xcore.xdmr"])
        self.assertEqual(len(listed), 10)
        print("stress_math: a drawn cell whose schematic file is missing stops the script")
        config = self.path / "config.toml"
        config.write_text('[[cell]]\nname = "sense"\nlayout = "a.gds"\nschematic = "tests/cases/absent.spice"\n')
        done = self.run_script("--config", str(config))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("absent.spice", done.stderr)
        self.assertNotIn("stress_v", done.stdout)

    def test_missing_inputs_fail(self):
        print("stress_math: a missing raw file, a missing node or an unset folder stops the script")
        raw = (self.path / "stress.raw").read_text()
        (self.path / "stress.raw").unlink()
        done = self.run_script()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("stress.raw", done.stderr)
        self.assertNotIn("stress_v", done.stdout)
        (self.path / "stress.raw").write_text(raw.replace("v(in)", "v(other)"))
        done = self.run_script()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("such as in", done.stderr)
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        done = subprocess.run([sys.executable, "benches/stress_math.py"], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()

"""Tests of the forced testbench's line, levels and scoring."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import command_bench  # noqa: E402
import forced_bench  # noqa: E402

LSB = 2.0 / 512


class Levels(unittest.TestCase):
    def test_ideal_line(self):
        print("forced_bench: ideal codes 25 and 486 place code 256 at 1.95 mV")
        values = forced_bench.levels(25, 486)
        slope = 461 / 1.8
        self.assertAlmostEqual(values[2], (256 - 255.5) / slope - 1 / slope, places=9)
        self.assertAlmostEqual(values[3], (256 - 255.5) / slope + 1 / slope, places=9)
        self.assertAlmostEqual(values[3] - values[2], 2 / slope, places=12)
        self.assertAlmostEqual(values[3] - values[2], 2 * LSB, delta=0.02 * LSB)

    def test_offset_line_moves_levels(self):
        print("forced_bench: a line 10 codes up moves every level 10 LSB down")
        base = forced_bench.levels(25, 486)
        moved = forced_bench.levels(35, 496)
        for before, after in zip(base, moved):
            self.assertAlmostEqual(before - after, 10 / (461 / 1.8), places=9)

    def test_levels_order_and_sign(self):
        print("forced_bench: levels rise with the tester code and lie below then above")
        values = forced_bench.levels(25, 486)
        self.assertEqual(values, sorted(values))
        self.assertLess(values[0], -0.7)
        self.assertGreater(values[5], 0.7)

    def test_falling_line_fails(self):
        print("forced_bench: codes that fall with the input fail")
        with self.assertRaises(ValueError):
            forced_bench.levels(486, 25)


    def test_line_codes_read(self):
        print("forced_bench: line codes 17 and 494 are taken in their order")
        self.assertEqual(forced_bench.line_codes({"line_code_0": 17.0, "line_code_1": 494.0}), (17.0, 494.0))

    def test_unread_or_garbled_line_code_fails(self):
        print("forced_bench: an unread (-1), fractional, out-of-range or missing line code fails")
        for bad in (-1.0, 16.5, 512.0):
            with self.assertRaises(ValueError):
                forced_bench.line_codes({"line_code_0": bad, "line_code_1": 494.0})
        with self.assertRaises(KeyError):
            forced_bench.line_codes({"line_code_0": 17.0})


class Scoring(unittest.TestCase):
    def test_all_correct(self):
        print("forced_bench: six right decisions")
        self.assertEqual(forced_bench.correct_decisions([0, 1, 0, 1, 0, 1]), 6)

    def test_swapped_decisions(self):
        print("forced_bench: every decision inverted scores none")
        self.assertEqual(forced_bench.correct_decisions([1, 0, 1, 0, 1, 0]), 0)
        self.assertEqual(forced_bench.correct_decisions([0, 1, 1, 1, 0, 1]), 5)

    def test_unread_decision_fails(self):
        print("forced_bench: an unread decision fails")
        with self.assertRaises(ValueError):
            forced_bench.correct_decisions([0, 1, -1, 1, 0, 1])
        with self.assertRaises(ValueError):
            forced_bench.correct_decisions([0, 1, 0, 1, 0])

    def test_worst_keeps_sign_in_both_orders(self):
        print("forced_bench: worst offset with its sign, in both orders")
        self.assertEqual(forced_bench.worst([1.0, -3.0, 2.0]), -3.0)
        self.assertEqual(forced_bench.worst([-2.0, 3.0, 1.0]), 3.0)
        with self.assertRaises(ValueError):
            forced_bench.worst([])


class Parsing(unittest.TestCase):
    def test_readings(self):
        print("forced_bench: figures are read from a log")
        values = command_bench.readings("noise\nline_code_0 = 25\n  cpu_s = 1.5\nx = 2 3\n")
        self.assertEqual(values, {"line_code_0": 25.0, "cpu_s": 1.5})

    def test_garbled_value_fails(self):
        print("forced_bench: a garbled value fails")
        with self.assertRaises(ValueError):
            command_bench.readings("decision_0 = nope\n")

    def test_parameters_are_replaced_once(self):
        print("forced_bench: parameters are replaced, includes read in place, a missing one fails")
        with tempfile.TemporaryDirectory() as root:
            with open(os.path.join(root, "part.spice"), "w", encoding="ascii") as handle:
                handle.write("* part\n.model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
            netlist = os.path.join(root, "n.spice")
            with open(netlist, "w", encoding="ascii") as handle:
                handle.write("* cells\n")
            deck = "title\n.param forced=0 tstop=1140n\n.param level0=-0.9 level1=0.9\n.include $ROOT/part.spice\n"
            text = command_bench.prepare(deck, root, "h.spice", netlist, {"forced": 1, "level1": "0.5"})
            self.assertIn(".param forced=1 tstop=1140n", text)
            self.assertIn(".param level0=-0.9 level1=0.5", text)
            self.assertIn(f'sim_args=["{root}/build/x.vvp"]', text)
            self.assertNotIn("$ROOT", text)
            self.assertTrue(text.startswith(f"title\n.include h.spice\n.include {netlist}\n"))
            with self.assertRaises(ValueError):
                command_bench.prepare(deck, root, "h", netlist, {"missing": 1})
            with self.assertRaises(OSError):
                command_bench.prepare(deck.replace("part", "absent"), root, "h", netlist, {"forced": 1})


if __name__ == "__main__":
    unittest.main()

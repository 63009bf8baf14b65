"""Tests of the crossed-corner report."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import crossings_report  # noqa: E402

ROWS = [
    {"name": "plain_linearity", "figure": "plain.line_error_lsb", "max": 2, "unit": "LSB"},
    {"name": "convert_mismatch", "figure": "plain.line_error_lsb", "max": 2, "samples": 3, "unit": "LSB"},
    {"name": "plain_offset_stretch", "figure": "plain.offset_mv", "max": 10, "stretch": True, "samples": 3},
    {"name": "plain_iterations", "figure": "plain.tran_iterations", "max": 42000},
    {"name": "comparator_delay", "figure": "comparator.delay_ns", "max": 5, "unit": "ns"},
]
ROW_NAMES = ["plain_linearity", "plain_iterations"]
GOOD = "line_error_lsb = 1\noffset_mv = 1\ntran_iterations = 40000\n"


class Report(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.wanted = crossings_report.figures_of("plain", ROWS)
        self.taken = {("plain_linearity", "sf_low"), ("plain_iterations", "sf_low")}

    def tearDown(self):
        self.folder.cleanup()

    def run_with(self, log, name="run.log"):
        path = os.path.join(self.folder.name, "sf_low")
        os.makedirs(path, exist_ok=True)
        if log is not None:
            with open(os.path.join(path, name), "w") as handle:
                handle.write(log)
        return crossings_report.read_run(path, "sf_low", ROW_NAMES, self.wanted, self.taken)

    def test_figures_of_bench(self):
        print("crossings: the plain rows read three figures, once each, in order")
        self.assertEqual(self.wanted, ["line_error_lsb", "offset_mv", "tran_iterations"])
        self.assertEqual(crossings_report.figures_of("comparator", ROWS), ["delay_ns"])

    def test_printed_figures(self):
        print("crossings: a run that printed every figure")
        cells, state, log_tail, bad = self.run_with(GOOD)
        self.assertEqual(cells, ["1", "1", "40000"])
        self.assertEqual(state, "ran")
        self.assertIsNone(log_tail)
        self.assertFalse(bad)

    def test_missing_figure_fails(self):
        print("crossings: a run that printed one figure short")
        _, state, _, bad = self.run_with("line_error_lsb = 1\noffset_mv = 1\n")
        self.assertTrue(bad)
        self.assertEqual(state, "failed: printed no tran_iterations")

    def test_crash_fails_with_its_log(self):
        print("crossings: a run that printed no figure")
        _, state, log_tail, bad = self.run_with("Error: no such vector\nngspice stopped\n")
        self.assertTrue(bad)
        self.assertEqual(state, "failed: printed no figure")
        self.assertIn("ngspice stopped", log_tail)

    def test_missing_log_fails(self):
        print("crossings: a run folder without a log")
        _, state, _, bad = self.run_with(None)
        self.assertTrue(bad)
        self.assertEqual(state, "failed: no log")

    def test_voided_run_fails(self):
        print("crossings: figures printed but not taken by signoff")
        self.taken = set()
        _, state, _, bad = self.run_with(GOOD)
        self.assertTrue(bad)
        self.assertTrue(state.startswith("failed: signoff took no value"))

    def test_command_log(self):
        print("crossings: a command bench's log")
        _, state, _, bad = self.run_with(GOOD, "command.log")
        self.assertEqual(state, "ran")
        self.assertFalse(bad)

    def test_post_script_figures(self):
        print("crossings: figures that a post script printed count with the deck's")
        path = os.path.join(self.folder.name, "sf_low")
        os.makedirs(path, exist_ok=True)
        with open(os.path.join(path, "post.log"), "w") as handle:
            handle.write("tran_iterations = 40000\n")
        _, state, _, bad = self.run_with("line_error_lsb = 1\noffset_mv = 1\n")
        self.assertEqual(state, "ran")
        self.assertFalse(bad)

    def test_condition_folders(self):
        print("crossings: a folder with a temperature, and one of another corner")
        os.makedirs(os.path.join(self.folder.name, "sf_low_temp_85"))
        os.makedirs(os.path.join(self.folder.name, "sf_low_extra"))
        found = crossings_report.runs_of(self.folder.name, "sf_low")
        self.assertEqual([(where, label) for _, where, label in found], [("sf_low temp=85", "sf_low, temp 85")])

    def test_signoff_table(self):
        print("crossings: signoff's table is quoted row by row, and a missing one is None")
        path = os.path.join(self.folder.name, "table.md")
        with open(path, "w") as handle:
            handle.write("| Row | Limit | Status |\n|---|---|---|\n| delay | at most 5 | met on the schematic |\n")
        self.assertEqual(crossings_report.signoff_table(path),
                         [["Row", "Limit", "Status"], ["delay", "at most 5", "met on the schematic"]])
        self.assertIsNone(crossings_report.signoff_table(os.path.join(self.folder.name, "none.md")))


if __name__ == "__main__":
    unittest.main()

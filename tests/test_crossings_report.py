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
    {"name": "plain_cpu", "figure": "plain.cpu_s", "max": 180, "unit": "s"},
    {"name": "comparator_delay", "figure": "comparator.delay_ns", "max": 5, "unit": "ns"},
]
PENDING = {"hears:spec:plain_cpu"}


class Report(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.bars = crossings_report.bars_of("plain", ROWS, PENDING)
        self.taken = {("plain_linearity", "sf_low"), ("plain_cpu", "sf_low")}

    def tearDown(self):
        self.folder.cleanup()

    def run_with(self, log, name="run.log"):
        path = os.path.join(self.folder.name, "sf_low")
        os.makedirs(path, exist_ok=True)
        if log is not None:
            with open(os.path.join(path, name), "w") as handle:
                handle.write(log)
        return crossings_report.judge_run(path, "sf_low", self.bars, ["line_error_lsb"], self.taken)

    def test_rows_merge_by_bar(self):
        print("crossings: two line rows share one bar, the cpu row is open, the offset row is stretch")
        states = {bar["figure"]: (bar["names"], bar["state"]) for bar in self.bars}
        self.assertEqual(states["line_error_lsb"], (["plain_linearity", "convert_mismatch"], "gate"))
        self.assertEqual(states["cpu_s"][1], "open")
        self.assertEqual(states["offset_mv"][1], "stretch")

    def test_met(self):
        print("crossings: every figure inside its bar")
        cells, verdict, log_tail, bad = self.run_with("line_error_lsb = 0.75\noffset_mv = 7.7\ncpu_s = 150\n")
        self.assertEqual((cells, verdict, log_tail, bad), (["0.75"], "met", None, False))

    def test_open_and_stretch_misses_do_not_fail(self):
        print("crossings: an open row and a stretch row missed")
        _, verdict, _, bad = self.run_with("line_error_lsb = 1\noffset_mv = 17.3\ncpu_s = 240\n")
        self.assertFalse(bad)
        self.assertEqual(verdict, "missed offset_mv (stretch), cpu_s (open)")

    def test_gate_miss_fails(self):
        print("crossings: the line error above its bar")
        _, verdict, _, bad = self.run_with("line_error_lsb = 2.5\noffset_mv = 1\ncpu_s = 100\n")
        self.assertTrue(bad)
        self.assertEqual(verdict, "missed line_error_lsb")

    def test_nan_fails(self):
        print("crossings: a figure printed as nan")
        _, _, _, bad = self.run_with("line_error_lsb = nan\noffset_mv = 1\ncpu_s = 100\n")
        self.assertTrue(bad)

    def test_crash_fails_with_its_log(self):
        print("crossings: a run that printed no figure")
        _, verdict, log_tail, bad = self.run_with("Error: no such vector\nngspice stopped\n")
        self.assertTrue(bad)
        self.assertEqual(verdict, "failed: printed no figure")
        self.assertIn("ngspice stopped", log_tail)

    def test_missing_log_fails(self):
        print("crossings: a run folder without a log")
        _, verdict, _, bad = self.run_with(None)
        self.assertTrue(bad)
        self.assertEqual(verdict, "failed: no log")

    def test_voided_run_fails(self):
        print("crossings: figures printed but not taken by signoff")
        self.taken = set()
        _, verdict, _, bad = self.run_with("line_error_lsb = 1\noffset_mv = 1\ncpu_s = 100\n")
        self.assertTrue(bad)
        self.assertTrue(verdict.startswith("failed: signoff took no value"))

    def test_command_log(self):
        print("crossings: a command bench's log")
        _, verdict, _, _ = self.run_with("line_error_lsb = 1\noffset_mv = 1\ncpu_s = 100\n", "command.log")
        self.assertEqual(verdict, "met")

    def test_condition_folders(self):
        print("crossings: a folder with a temperature, and one of another corner")
        os.makedirs(os.path.join(self.folder.name, "sf_low_temp_85"))
        os.makedirs(os.path.join(self.folder.name, "sf_low_extra"))
        found = crossings_report.runs_of(self.folder.name, "sf_low")
        self.assertEqual([(where, label) for _, where, label in found], [("sf_low temp=85", "sf_low, temp 85")])


if __name__ == "__main__":
    unittest.main()

"""Tests of the run-cost reading of the whole-converter testbenches."""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import run_cost  # noqa: E402

LOG = """No. of Data Rows : 10125
Transient iterations = 44551
Transient analysis time = 129.73
Transient iterations for the last time point = 0
"""


class Counts(unittest.TestCase):
    def test_known_count(self):
        print("run_cost: a log with 44551 iterations reads 44551")
        self.assertEqual(run_cost.transient_iterations(LOG), 44551)
        self.assertAlmostEqual(run_cost.transient_seconds(LOG), 129.73)

    def test_last_point_line_is_not_the_count(self):
        print("run_cost: the last-time-point line alone is no count")
        with self.assertRaises(ValueError):
            run_cost.transient_iterations("Transient iterations for the last time point = 3\n")

    def test_missing_count_fails(self):
        print("run_cost: a log without a count fails")
        with self.assertRaises(ValueError):
            run_cost.transient_iterations("Transient analysis time = 1.0\n")

    def test_two_counts_fail(self):
        print("run_cost: a log with two counts fails")
        with self.assertRaises(ValueError):
            run_cost.transient_iterations(LOG + LOG)

    def test_garbled_count_fails(self):
        print("run_cost: a count that is not an integer fails")
        with self.assertRaises(ValueError):
            run_cost.transient_iterations("Transient iterations = 4.5e4\n")


class Script(unittest.TestCase):
    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, "run.log"), "w", encoding="ascii") as handle:
                    handle.write(text)
            script = os.path.join(os.path.dirname(__file__), "..", "benches", "run_cost.py")
            return subprocess.run([sys.executable, script], env=dict(os.environ, SIGNOFF_DIR=folder),
                                  capture_output=True, text=True)

    def test_prints_the_figure(self):
        print("run_cost: the post script prints tran_iterations")
        result = self.run_script(LOG)
        self.assertEqual(result.returncode, 0)
        self.assertIn("tran_iterations = 44551\n", result.stdout)

    def test_missing_log_fails(self):
        print("run_cost: a run folder without a log fails")
        result = self.run_script(None)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("tran_iterations", result.stdout)


if __name__ == "__main__":
    unittest.main()

"""Tests of the logic bench's reading of its summary."""

import contextlib
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import command_bench  # noqa: E402
import logic_bench  # noqa: E402

CLEAN = """logic bench: power-up with unknown registers, then reset
logic bench: 321 conversions, 137557 checks
failures = 0
unknown_outputs = 0
"""

FAILED = """FAIL at 3656.250 ns: conversion 6 cycle 25 (forced): share 1
FAIL at 3671.875 ns: outputs 0000000000000000000000xxxxxxxxx00 in reset
failures = 2
unknown_outputs = 17
"""


class Summary(unittest.TestCase):
    def test_clean_run(self):
        print("logic_bench: a clean run reads as no failures and no unknown outputs")
        self.assertEqual(logic_bench.summary(CLEAN), {"failures": 0, "unknown_outputs": 0})

    def test_failed_run(self):
        print("logic_bench: a failed run gives its two counts, not the count of FAIL lines")
        self.assertEqual(logic_bench.summary(FAILED), {"failures": 2, "unknown_outputs": 17})

    def test_missing_line(self):
        print("logic_bench: a run without either summary line fails")
        for name in ("failures", "unknown_outputs"):
            text = "\n".join(line for line in CLEAN.splitlines() if not line.startswith(name))
            with self.assertRaises(ValueError):
                logic_bench.summary(text)
        with self.assertRaises(ValueError):
            logic_bench.summary("")

    def test_garbled_count(self):
        print("logic_bench: a count that is not a whole number fails")
        for value in ("3x", "", "-1", "2.5", "nan", "0 0"):
            with self.subTest(value=value), self.assertRaises(ValueError):
                logic_bench.summary(CLEAN.replace("failures = 0", f"failures = {value}"))

    def test_repeated_line(self):
        print("logic_bench: a summary line printed twice fails")
        with self.assertRaises(ValueError):
            logic_bench.summary(CLEAN + "failures = 0\n")

    def test_missing_icarus(self):
        print("logic_bench: a machine without Icarus fails the bench and prints no figure")
        output = io.StringIO()
        with mock.patch.object(logic_bench.shutil, "which", return_value=None), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = command_bench.run("logic_bench", logic_bench.main)
        self.assertEqual(status, 1)
        self.assertNotIn("failures =", output.getvalue())

    def test_failed_tool(self):
        print("logic_bench: a tool that exits non-zero fails the bench and keeps its log")
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stderr(io.StringIO()):
            with self.assertRaises(RuntimeError):
                logic_bench.execute([sys.executable, "-c", "print('partial'); raise SystemExit(3)"], folder, "tool.log")
            with open(os.path.join(folder, "tool.log"), encoding="utf-8") as handle:
                self.assertIn("partial", handle.read())


if __name__ == "__main__":
    unittest.main()

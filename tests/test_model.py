"""Tests of the core model and its testbench in Icarus, with the ideal parameters of the logic bench."""

import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SOURCES = ("rtl/hears_control.sv", "model/hears_core_model.sv", "model/hears_model_tb.sv")
IDEAL = os.path.join(ROOT, "benches", "logic_parameters.txt")
LSB = 2.0 / 512
SAMPLE_BEFORE_VALID = 21 * 15.625  # the sampling edge opens cycle 6 and valid rises at cycle 27


def plain_code(vin):
    return min(511, max(0, math.floor(vin / LSB + 256)))


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise RuntimeError("Icarus Verilog is not installed")
        cls.folder = tempfile.mkdtemp()
        cls.program = os.path.join(cls.folder, "hears_model_tb.vvp")
        subprocess.run(["iverilog", "-g2012", "-Wall", "-o", cls.program]
                       + [os.path.join(ROOT, source) for source in SOURCES], check=True)
        with open(IDEAL, encoding="ascii") as handle:
            cls.ideal = handle.read()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w", encoding="ascii") as handle:
            handle.write(text)
        return path

    def parameters(self, **changes):
        text = self.ideal
        for name, value in changes.items():
            text, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.MULTILINE)
            self.assertEqual(count, 1, name)
        return self.write("_".join(changes) + ".txt", text)

    def simulate(self, *arguments, parameters=None):
        codes = os.path.join(self.folder, "codes.txt")
        if os.path.exists(codes):
            os.remove(codes)
        command = ["vvp", "-n", self.program, f"+codes={codes}", f"+params={parameters or IDEAL}", *arguments]
        return subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL), codes

    def converted(self, *arguments, parameters=None):
        result, codes = self.simulate(*arguments, parameters=parameters)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        last = result.stdout.strip().splitlines()[-1]
        with open(codes, encoding="ascii") as handle:
            rows = [(float(time), int(code)) for time, code in (line.split() for line in handle)]
        self.assertEqual(last, f"conversions = {len(rows)}")
        return rows

    def steps(self, values, plain=1, force=0, length=2000.0):
        """A pwl file that holds each input for length ns, with the sampling times inside each hold."""
        lines = []
        for index, value in enumerate(values):
            lines.append(f"{index * length} {value} {plain} {force}")
            lines.append(f"{(index + 1) * length - 1.0} {value} {plain} {force}")
        return self.write("steps.pwl", "\n".join(lines) + "\n"), length

    def held_codes(self, rows, values, length):
        """Codes whose sampling instant lies well inside a hold, by hold."""
        held = {index: [] for index in range(len(values))}
        for time, code in rows:
            sampled = time - SAMPLE_BEFORE_VALID
            index = int(sampled // length)
            if index in held and 20.0 < sampled - index * length < length - 20.0:
                held[index].append(code)
        return held

    def test_plain_codes(self):
        print("model: plain conversions of known inputs give the ideal codes, past both ends too")
        values = [-1.05, -0.9, -0.45, 0.0123, 0.1, 0.45, 0.9, 1.05]
        pwl, length = self.steps(values)
        held = self.held_codes(self.converted("+stimulus=pwl", f"+pwl={pwl}"), values, length)
        for index, value in enumerate(values):
            self.assertTrue(held[index], value)
            self.assertEqual(set(held[index]), {plain_code(value)}, value)

    def test_offset_balance_and_reference(self):
        print("model: offset and balance error add to the input, a larger reference shrinks the weights")
        pwl, length = self.steps([0.1])
        cases = {
            "offset": (self.parameters(offset="0.01"), 284),
            "balance": (self.parameters(balance_error_5="0.02"), 284),
            "reference": (self.parameters(reference="2.0"), 307),
            "ideal": (IDEAL, 281),
        }
        for name, (parameters, expected) in cases.items():
            with self.subTest(name=name):
                held = self.held_codes(self.converted("+stimulus=pwl", f"+pwl={pwl}", parameters=parameters),
                                       [0.1], length)
                self.assertEqual(set(held[0]), {expected})

    def test_one_weight(self):
        print("model: a heavier p-side fall of bit 8 moves only the upper half's codes, an n-side fall the lower half's")
        pwl, length = self.steps([-0.3, 0.3])
        cases = {"weight_p_fall_8": (0.0, -0.01), "weight_n_fall_8": (0.01, 0.0)}
        for name, (lower, upper) in cases.items():
            with self.subTest(name=name):
                parameters = self.parameters(**{name: "0.26"})
                held = self.held_codes(self.converted("+stimulus=pwl", f"+pwl={pwl}", parameters=parameters),
                                       [-0.3, 0.3], length)
                self.assertEqual(set(held[0]), {plain_code(-0.3 + lower)})
                self.assertEqual(set(held[1]), {plain_code(0.3 + upper)})

    def test_forced_codes(self):
        print("model: forced mode writes tcode as the code")
        pwl, _ = self.steps([0.2], plain=0, force=1)
        rows = self.converted("+stimulus=pwl", f"+pwl={pwl}", "+tcode=300")
        self.assertTrue(rows)
        self.assertEqual({code for _, code in rows}, {300})

    def test_shaping_mean(self):
        print("model: shaping codes of a constant input average to it")
        pwl, length = self.steps([0.3], plain=0, length=20000.0)
        held = self.held_codes(self.converted("+stimulus=pwl", f"+pwl={pwl}"), [0.3], length)
        codes = held[0][2:]
        self.assertGreater(len(codes), 30)
        self.assertGreater(len(set(codes)), 1)
        self.assertAlmostEqual(sum(codes) / len(codes) - 255.5, 0.3 / LSB, delta=0.2)

    def test_sine_and_ramp(self):
        print("model: sine and ramp write the asked number of conversions, 500 ns apart")
        rows = self.converted("+frequency=39794.921875", "+conversions=64", "+discard=4")
        self.assertEqual(len(rows), 64)
        self.assertTrue(all(abs(b[0] - a[0] - 500.0) < 1e-3 for a, b in zip(rows, rows[1:])))
        rows = self.converted("+stimulus=ramp", "+amplitude=0.9", "+conversions=128", "+plain=1")
        codes = [code for _, code in rows]
        self.assertEqual(codes[0], plain_code(-0.9))
        self.assertEqual(codes, sorted(codes))
        self.assertGreaterEqual(codes[-1], plain_code(0.9) - 4)

    def test_noise_seed(self):
        print("model: the noise follows the seed, and +noise=0 turns it off")
        parameters = self.parameters(noise_sample="1e-3", noise_comparator="1e-3")
        arguments = ("+frequency=39794.921875", "+conversions=64")
        first = self.converted(*arguments, "+seed=1", parameters=parameters)
        again = self.converted(*arguments, "+seed=1", parameters=parameters)
        other = self.converted(*arguments, "+seed=2", parameters=parameters)
        quiet = self.converted(*arguments, "+noise=0", parameters=parameters)
        ideal = self.converted(*arguments)
        self.assertEqual(first, again)
        self.assertNotEqual(first, other)
        self.assertEqual(quiet, ideal)

    def test_missing_or_garbled_input(self):
        print("model: a missing file, name or setting, or a garbled line, stops the run")
        without_alpha = self.write("without_alpha.txt", re.sub(r"^alpha = .*\n", "", self.ideal, flags=re.MULTILINE))
        garbled = self.write("garbled.txt", self.ideal.replace("gain = 3.0", "gain = 3.0x"))
        no_equals = self.write("no_equals.txt", self.ideal.replace("gain = 3.0", "gain 3.0"))
        twice = self.write("twice.txt", self.ideal + "gain = 2.0\n")
        bad_pwl = self.write("bad.pwl", "0 0.1 1 0\n100 0.2 1\n")
        sine = ("+frequency=39794.921875", "+conversions=4")
        cases = {
            "no parameter file": (sine, os.path.join(self.folder, "none.txt")),
            "missing alpha": (sine, without_alpha),
            "garbled gain": (sine, garbled),
            "line without =": (sine, no_equals),
            "gain twice": (sine, twice),
            "no conversions": (("+frequency=1000",), None),
            "no frequency": (("+conversions=4",), None),
            "unknown stimulus": (("+stimulus=step",), None),
            "bad pwl line": (("+stimulus=pwl", f"+pwl={bad_pwl}"), None),
        }
        for name, (arguments, parameters) in cases.items():
            with self.subTest(name=name):
                result, _ = self.simulate(*arguments, parameters=parameters)
                self.assertNotEqual(result.returncode, 0)
                self.assertNotIn("conversions =", result.stdout)
        result = subprocess.run(["vvp", "-n", self.program, f"+params={IDEAL}", *sine],
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()

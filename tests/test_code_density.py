"""Tests of the code-density measurement"""

import os
import sys
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import code_density  # noqa: E402

COUNT = 32768


def ramp_codes(widths=None, count=COUNT, start=-5.0, stop=517.0):
    """Codes of a ramp in LSB through transitions whose codes 1 to 510 have the given widths."""
    width = numpy.ones(510)
    for code, value in (widths or {}).items():
        width[code - 1] = value
    transitions = 1 + numpy.concatenate(([0.0], numpy.cumsum(width)))
    return numpy.searchsorted(transitions, numpy.linspace(start, stop, count), side="right")


class Ideal(unittest.TestCase):
    def test_ideal_ramp(self):
        print("code_density: an ideal quantizer's ramp gives DNL and INL within 0.1 LSB")
        result = code_density.linearity(ramp_codes())
        self.assertEqual(result.codes.tolist(), list(range(1, 511)))
        self.assertLess(numpy.max(numpy.abs(result.dnl)), 0.1)
        self.assertLess(numpy.max(numpy.abs(result.inl)), 0.1)

    def test_known_range(self):
        print("code_density: a ramp over codes 100 to 400 gives 299 inner codes")
        result = code_density.linearity(ramp_codes(start=97.0, stop=404.0, count=8192), low=100, high=400)
        self.assertEqual(result.codes.tolist(), list(range(101, 400)))
        self.assertLess(numpy.max(numpy.abs(result.dnl)), 0.1)


class Planted(unittest.TestCase):
    def test_wide_code(self):
        print("code_density: code 200 wide by 0.5 LSB and 201 narrow by 0.3 give DNL +0.5 and -0.3")
        result = code_density.linearity(ramp_codes({200: 1.5, 201: 0.7}))
        self.assertAlmostEqual(result.dnl[199], 0.5, delta=0.03)
        self.assertAlmostEqual(result.dnl[200], -0.3, delta=0.03)
        self.assertEqual((round(result.worst_dnl, 1), result.worst_dnl_code), (0.5, 200))

    def test_inl_follows_the_late_transition(self):
        print("code_density: that wide code puts its upper transition 0.5 LSB late, INL +0.5 at code 200")
        result = code_density.linearity(ramp_codes({200: 1.5, 201: 0.5}))
        self.assertAlmostEqual(result.inl[199], 0.5, delta=0.03)
        self.assertAlmostEqual(result.inl[200], 0.0, delta=0.03)
        self.assertEqual(result.worst_inl_code, 200)

    def test_missing_code(self):
        print("code_density: a missing code 250 gives DNL -1 exactly")
        result = code_density.linearity(ramp_codes({250: 0.0, 251: 2.0}))
        self.assertEqual(result.dnl[249], -1.0)
        self.assertAlmostEqual(result.dnl[250], 1.0, delta=0.03)


class Worst(unittest.TestCase):
    def check_worst_dnl(self, widths, value, code):
        result = code_density.linearity(ramp_codes(widths))
        self.assertAlmostEqual(result.worst_dnl, value, delta=0.03)
        self.assertEqual(result.worst_dnl_code, code)

    def test_larger_dnl_in_both_orders(self):
        print("code_density: DNL +0.6 beats -0.4, whichever code comes first")
        self.check_worst_dnl({100: 1.6, 300: 0.6}, 0.6, 100)
        self.check_worst_dnl({100: 0.6, 300: 1.6}, 0.6, 300)

    def test_negative_dnl_by_magnitude(self):
        print("code_density: DNL -0.7 beats +0.4, whichever code comes first")
        self.check_worst_dnl({100: 1.4, 300: 0.3}, -0.7, 300)
        self.check_worst_dnl({100: 0.3, 300: 1.4}, -0.7, 100)

    def test_larger_inl_in_both_orders(self):
        print("code_density: INL -0.7 beats +0.5, whichever code comes first")
        first = code_density.linearity(ramp_codes({100: 1.5, 101: 0.5, 300: 0.3, 301: 1.7}))
        self.assertAlmostEqual(first.worst_inl, -0.7, delta=0.03)
        self.assertEqual(first.worst_inl_code, 300)
        second = code_density.linearity(ramp_codes({100: 0.3, 101: 1.7, 300: 1.5, 301: 0.5}))
        self.assertAlmostEqual(second.worst_inl, -0.7, delta=0.03)
        self.assertEqual(second.worst_inl_code, 100)


class Refused(unittest.TestCase):
    def test_too_few_hits(self):
        print("code_density: 4 hits a code on average fails")
        with self.assertRaises(ValueError):
            code_density.linearity(ramp_codes(count=2100))

    def test_ramp_short_of_the_ends(self):
        print("code_density: a ramp that stops inside code 1 or code 510 fails")
        with self.assertRaises(ValueError):
            code_density.linearity(ramp_codes(start=1.5))
        with self.assertRaises(ValueError):
            code_density.linearity(ramp_codes(stop=510.5))

    def test_bad_codes(self):
        print("code_density: no codes, code 512, code -1 or a fraction fails")
        codes = ramp_codes()
        with self.assertRaises(ValueError):
            code_density.linearity([])
        for value in (512, -1, 3.5):
            bad = codes.astype(float)
            bad[10] = value
            with self.subTest(value=value), self.assertRaises(ValueError):
                code_density.linearity(bad)


if __name__ == "__main__":
    unittest.main()

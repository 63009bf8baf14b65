"""Tests of the SNDR measurement"""

import math
import os
import sys
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import spectrum  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
COUNT = 8192
SIGNAL_BIN = 163
MINUS_ONE_DBFS = 256 * 10 ** (-1 / 20)


def tone(position, amplitude, count=COUNT):
    return amplitude * numpy.sin(2 * math.pi * position * numpy.arange(count) / count)


def quantize(level):
    """An ideal 9-bit converter of a level in LSB about mid-scale."""
    return numpy.clip(numpy.floor(level + 256), 0, 511)


class Tones(unittest.TestCase):
    def test_nearest_odd_bin(self):
        print("spectrum: 40 kHz in 8192 conversions at 2 MS/s is bin 163.84, so bin 163 at 39794.92 Hz")
        self.assertEqual(spectrum.coherent_tone(COUNT, 40e3), (163, 39794.921875))

    def test_even_bin_never_chosen(self):
        print("spectrum: a frequency on even bin 164 moves to the lower odd neighbour")
        self.assertEqual(spectrum.coherent_tone(COUNT, 164 * 2e6 / COUNT)[0], 163)
        self.assertEqual(spectrum.coherent_tone(COUNT, 165.4 * 2e6 / COUNT)[0], 165)

    def test_two_frequencies_on_one_bin_fail(self):
        print("spectrum: 40.0 and 39.9 kHz share bin 163, which fails")
        with self.assertRaises(ValueError):
            spectrum.coherent_tones(COUNT, [40e3, 39.9e3])
        bins = [tone_bin for tone_bin, _ in spectrum.coherent_tones(COUNT, [5e3, 120e3])]
        self.assertEqual(bins, [21, 491])

    def test_frequency_off_a_bin_fails(self):
        print("spectrum: 39794.921875 Hz is bin 163, and 40 kHz is on no bin")
        self.assertEqual(spectrum.tone_bin(39794.921875, COUNT), 163)
        with self.assertRaises(ValueError):
            spectrum.tone_bin(40e3, COUNT)


class KnownSndr(unittest.TestCase):
    def test_two_tones(self):
        print("spectrum: 200 LSB against 2 LSB in band is 40.000 dB, whatever the DC level")
        codes = 256 + tone(SIGNAL_BIN, 200) + tone(301, 2)
        self.assertAlmostEqual(spectrum.sndr(codes, SIGNAL_BIN), 40.0, delta=1e-6)
        self.assertAlmostEqual(spectrum.sndr(codes + 40, SIGNAL_BIN), 40.0, delta=1e-6)

    def test_power_not_amplitude(self):
        print("spectrum: twice the interferer amplitude costs 6.02 dB, and two interferers 3.01 dB")
        single = spectrum.sndr(256 + tone(SIGNAL_BIN, 200) + tone(301, 4), SIGNAL_BIN)
        self.assertAlmostEqual(single, 40.0 - 20 * math.log10(2), delta=1e-6)
        double = spectrum.sndr(256 + tone(SIGNAL_BIN, 200) + tone(301, 2) + tone(77, 2), SIGNAL_BIN)
        self.assertAlmostEqual(double, 40.0 - 10 * math.log10(2), delta=1e-6)

    def test_band_edge(self):
        print("spectrum: a tone at bin 512 is in band, one at bin 513 is not")
        codes = 256 + tone(SIGNAL_BIN, 200) + tone(301, 2)
        inside = spectrum.sndr(codes + tone(512, 2), SIGNAL_BIN)
        outside = spectrum.sndr(codes + tone(513, 2), SIGNAL_BIN)
        self.assertAlmostEqual(inside, 40.0 - 10 * math.log10(2), delta=1e-6)
        self.assertAlmostEqual(outside, 40.0, delta=1e-6)

    def test_dbfs(self):
        print("spectrum: a -1 dBFS sine reads -1.000 dBFS at its bin, -1.00 after an ideal quantizer")
        self.assertAlmostEqual(spectrum.spectrum_dbfs(256 + tone(SIGNAL_BIN, MINUS_ONE_DBFS))[SIGNAL_BIN], -1.0,
                               delta=1e-9)
        quantized = spectrum.spectrum_dbfs(quantize(tone(SIGNAL_BIN, MINUS_ONE_DBFS)))
        self.assertAlmostEqual(quantized[SIGNAL_BIN], -1.0, delta=0.01)

    def test_quantizer_with_noise(self):
        # A long record keeps the spread of the estimate near 0.03 dB, which the 0.1 dB tolerance needs.
        count = 2 ** 18
        signal_bin, _ = spectrum.coherent_tone(count, 40e3)
        sigma = 1.0
        expected = 10 * math.log10((MINUS_ONE_DBFS ** 2 / 2) / ((sigma ** 2 + 1 / 12) / 8))
        print(f"spectrum: -1 dBFS with 1 LSB rms of noise through an ideal quantizer is {expected:.2f} dB")
        rng = numpy.random.default_rng(1)
        codes = quantize(tone(signal_bin, MINUS_ONE_DBFS, count) + sigma * rng.standard_normal(count))
        self.assertAlmostEqual(spectrum.sndr(codes, signal_bin), expected, delta=0.1)

    def test_ideal_quantizer_across_band(self):
        print("spectrum: an ideal 9-bit quantizer gives 64 +-1 dB at every tone from 5 to 120 kHz")
        for signal_bin, frequency in spectrum.coherent_tones(COUNT, numpy.geomspace(5e3, 120e3, 8)):
            value = spectrum.sndr(quantize(tone(signal_bin, MINUS_ONE_DBFS)), signal_bin)
            print(f"spectrum:   {frequency / 1e3:7.3f} kHz, bin {signal_bin}: {value:.2f} dB")
            self.assertAlmostEqual(value, 64.0, delta=1.0)


class Refused(unittest.TestCase):
    def test_tone_off_its_bin(self):
        print("spectrum: a tone 0.01 or 0.3 bin off either side of bin 163 is refused")
        for offset in (0.01, -0.01, 0.3, -0.3):
            with self.subTest(offset=offset), self.assertRaises(ValueError):
                spectrum.sndr(quantize(tone(SIGNAL_BIN + offset, MINUS_ONE_DBFS)), SIGNAL_BIN)

    def test_wrong_signal_bin(self):
        print("spectrum: naming bin 165 for a tone at 163, or a half bin, or a bin out of band, fails")
        codes = quantize(tone(SIGNAL_BIN, MINUS_ONE_DBFS))
        for signal_bin in (165, 163.5, 600, 0):
            with self.subTest(signal_bin=signal_bin), self.assertRaises(ValueError):
                spectrum.sndr(codes, signal_bin)

    def test_bad_records(self):
        print("spectrum: short, odd-length, nan, out-of-range and constant records fail")
        good = quantize(tone(SIGNAL_BIN, MINUS_ONE_DBFS))
        above = good.copy()
        above[10] = 512
        below = good.copy()
        below[10] = -1
        unread = good.copy()
        unread[10] = math.nan
        for name, codes in (("512 codes", good[:512]), ("6000 codes", good[:6000]), ("code 512", above),
                            ("code -1", below), ("nan", unread), ("constant", numpy.full(COUNT, 300.0))):
            with self.subTest(name), self.assertRaises(ValueError):
                spectrum.sndr(codes, SIGNAL_BIN)


class CodeFile(unittest.TestCase):
    def test_known_file(self):
        print("spectrum: a file of five conversions reads back its five codes")
        codes = spectrum.read_codes(os.path.join(CASES, "codes_five.txt"))
        self.assertEqual(codes.tolist(), [255, 301, 17, 511, 0])

    def test_bad_files(self):
        print("spectrum: empty, unfinished, miscounted, garbled, repeated-time and out-of-range files fail")
        for name in ("codes_empty.txt", "codes_unfinished.txt", "codes_count_mismatch.txt", "codes_garbled.txt",
                     "codes_repeated_time.txt", "codes_above_range.txt"):
            with self.subTest(name), self.assertRaises(ValueError):
                spectrum.read_codes(os.path.join(CASES, name))

    def test_count_from_output(self):
        print("spectrum: a file of bare code lines reads with the testbench's printed count, and fails without it")
        path = os.path.join(CASES, "codes_unfinished.txt")
        output = "hears_core_model: seed 1, noise on\nconversions = 3\n"
        self.assertEqual(spectrum.read_codes(path, output).tolist(), [255, 301, 17])
        for printed in ("conversions = 4\n", "hears_core_model: seed 1, noise on\n", "",
                        "conversions = 3\nFATAL: stopped\n"):
            with self.subTest(printed=printed), self.assertRaises(ValueError):
                spectrum.read_codes(path, printed)

    def test_both_counts_must_match(self):
        print("spectrum: a count in the file and a printed count must agree")
        path = os.path.join(CASES, "codes_five.txt")
        self.assertEqual(len(spectrum.read_codes(path, "conversions = 5\n")), 5)
        with self.assertRaises(ValueError):
            spectrum.read_codes(path, "conversions = 6\n")

    def test_missing_file(self):
        print("spectrum: a missing file fails")
        with self.assertRaises(OSError):
            spectrum.read_codes(os.path.join(CASES, "codes_absent.txt"))


if __name__ == "__main__":
    unittest.main()

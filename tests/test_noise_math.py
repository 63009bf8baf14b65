"""Tests of the in-band noise estimate."""

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import noise_math  # noqa: E402

TOP = 1.0914816e-12


class Capacitance(unittest.TestCase):
    def test_known_step(self):
        print("noise_math: 10 fC that lift a node by 9.162 mV give 1.0915 pF")
        self.assertAlmostEqual(noise_math.step_capacitance(10e-15, 0.6, 0.6 + 10e-15 / TOP), TOP, delta=1e-18)

    def test_factor_of_two(self):
        print("noise_math: twice the charge for the same step is twice the capacitance")
        single = noise_math.step_capacitance(10e-15, 0.6, 0.61)
        self.assertAlmostEqual(noise_math.step_capacitance(20e-15, 0.6, 0.61) / single, 2.0, places=9)

    def test_swapped_readings_fail(self):
        print("noise_math: before and after swapped give a negative step, which fails")
        with self.assertRaises(ValueError):
            noise_math.step_capacitance(10e-15, 0.61, 0.6)

    def test_missing_step_fails(self):
        print("noise_math: no step or an unread value fails")
        with self.assertRaises(ValueError):
            noise_math.step_capacitance(10e-15, 0.6, 0.6)
        with self.assertRaises(ValueError):
            noise_math.step_capacitance(10e-15, float("nan"), 0.6)
        with self.assertRaises(ValueError):
            noise_math.step_capacitance(0, 0.6, 0.61)


class SampledTerms(unittest.TestCase):
    def test_sampling_known_value(self):
        print("noise_math: 2kT/C over 8 at 85 C on 1.09 pF is 33.7 uV")
        self.assertAlmostEqual(noise_math.sampling_noise(TOP, 85, 8) * 1e6, 33.654, delta=0.01)
        self.assertAlmostEqual(noise_math.sampling_noise(TOP, 85, 4) / noise_math.sampling_noise(TOP, 85, 8),
                               math.sqrt(2), places=9)

    def test_integrator_known_value_and_gain(self):
        print("noise_math: integrator term 29.1 uV, three times the unit-gain value")
        value = noise_math.integrator_noise(TOP, 3 * TOP, 3, 85, 8)
        self.assertAlmostEqual(value * 1e6, 29.145, delta=0.01)
        self.assertAlmostEqual(value / noise_math.integrator_noise(TOP, 3 * TOP, 1, 85, 8), 3.0, places=9)

    def test_integrator_capacitors_not_swapped(self):
        print("noise_math: exchanging the two capacitances changes the term threefold")
        right = noise_math.integrator_noise(TOP, 3 * TOP, 3, 85, 8)
        swapped = noise_math.integrator_noise(3 * TOP, TOP, 3, 85, 8)
        self.assertAlmostEqual(swapped / right, 3.0, places=6)


class Shaping(unittest.TestCase):
    def test_plan_gain(self):
        print("noise_math: alpha 0.75 and g 3 give an in-band gain of 0.112")
        self.assertAlmostEqual(noise_math.ntf_inband_gain(0.75, 3, 8), 0.1122, delta=0.0002)

    def test_flat_transfer(self):
        print("noise_math: with no feedback the transfer is flat, 1/sqrt(8) in band")
        self.assertAlmostEqual(noise_math.ntf_inband_gain(0.75, 0, 8), 1 / math.sqrt(8), places=6)

    def test_leak(self):
        print("noise_math: alpha of 3.3 pF against 1.1 pF is 0.75")
        self.assertAlmostEqual(noise_math.leak(1.1e-12, 3.3e-12), 0.75, places=9)


class Density(unittest.TestCase):
    def test_white_density(self):
        print("noise_math: 1e-12 V^2/Hz from 1 kHz to 1 MHz is 1 mV rms")
        frequency = [1e2, 1e9]
        density = [1e-12, 1e-12]
        rms = noise_math.integrated_density(frequency, density, 1e6, 1e3)
        self.assertAlmostEqual(rms, math.sqrt(1e-12 * (1e6 - 1e3)), delta=1e-9)

    def test_flicker_density(self):
        print("noise_math: a 1/f density integrates to A ln(f2/f1)")
        frequency = [1e2, 1e4, 1e6, 1e8]
        density = [1e-10 / f for f in frequency]
        rms = noise_math.integrated_density(frequency, density, 1e7, 1e3)
        self.assertAlmostEqual(rms, math.sqrt(1e-10 * math.log(1e4)), delta=1e-9)

    def test_integration_time_sets_bandwidth(self):
        print("noise_math: twice the integration time halves the noise power")
        frequency = [1e2, 1e10]
        density = [4e-18, 4e-18]
        short, short_rms = noise_math.comparator_noise(frequency, density, 1e-9, 0.75, 3, 8)
        long_, long_rms = noise_math.comparator_noise(frequency, density, 2e-9, 0.75, 3, 8)
        self.assertAlmostEqual(short_rms, math.sqrt(4e-18 * (5e8 - 1e3)), delta=1e-9)
        self.assertAlmostEqual(short_rms / long_rms, math.sqrt(2), delta=1e-4)
        self.assertAlmostEqual(short / short_rms, noise_math.ntf_inband_gain(0.75, 3, 8), places=9)

    def test_bad_density_fails(self):
        print("noise_math: zero, nan or a short column fails, and so does a band outside the data")
        with self.assertRaises(ValueError):
            noise_math.integrated_density([1e2, 1e9], [0.0, 1e-12], 1e6, 1e3)
        with self.assertRaises(ValueError):
            noise_math.integrated_density([1e2, 1e9], [float("nan"), 1e-12], 1e6, 1e3)
        with self.assertRaises(ValueError):
            noise_math.integrated_density([1e2], [1e-12], 1e6, 1e3)
        with self.assertRaises(ValueError):
            noise_math.integrated_density([1e4, 1e9], [1e-12, 1e-12], 1e6, 1e3)
        with self.assertRaises(ValueError):
            noise_math.comparator_noise([1e2, 1e9], [1e-12, 1e-12], 0.0, 0.75, 3, 8)


class Total(unittest.TestCase):
    def test_sum_of_squares(self):
        print("noise_math: terms add in power")
        self.assertAlmostEqual(noise_math.total(3e-6, 4e-6), 5e-6, places=12)

    def test_zero_or_nan_fails(self):
        print("noise_math: a zero or nan term fails")
        with self.assertRaises(ValueError):
            noise_math.total(3e-6, 0.0)
        with self.assertRaises(ValueError):
            noise_math.total(float("nan"), 1e-6)


if __name__ == "__main__":
    unittest.main()

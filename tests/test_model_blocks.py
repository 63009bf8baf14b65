"""Tests of the model testbench's block-run measurements and the agreement's code matching."""

import os
import sys
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import agreement_bench  # noqa: E402
import command_bench  # noqa: E402
import make_model_deck  # noqa: E402
import model_blocks  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
MIDDLE = 0.6


def ideal_steps(scale=1.0, heavy=None, follow=0.0):
    """Probe readings of an ideal DAC: bit k moves a plate by 1.875 mV * 2^(k-1) * scale."""
    values = {}
    level = {"p": MIDDLE, "n": MIDDLE}
    index = 0
    for line in make_model_deck.WEIGHT_LINES:
        if line.startswith("residue"):
            moves = {line[-1]: -0.001875}
        else:
            bit = int(line[-1])
            size = 0.001875 * 2 ** (bit - 1) * scale
            if heavy == line:
                size *= 1.5
            moves = {"p": -size, "n": size} if line.startswith("down") else {"p": size, "n": -size}
        for raised in (True, False):
            for side in "pn":
                values[f"w{index:02d}_top_{side}"] = level[side]
                values[f"w{index:02d}_int_{side}"] = MIDDLE + follow * (level[side] - MIDDLE)
            index += 1
            for side, move in moves.items():
                level[side] += move if raised else -move
    for side in "pn":
        values[f"w{index:02d}_top_{side}"] = level[side]
        values[f"w{index:02d}_int_{side}"] = MIDDLE + follow * (level[side] - MIDDLE)
    return values


def ideal_weights():
    return model_blocks.weights(model_blocks.step_pairs(ideal_steps()))


class WeightTest(unittest.TestCase):
    def test_ideal_weights(self):
        print("model blocks: weights of an ideal DAC")
        weight = ideal_weights()
        self.assertAlmostEqual(weight["weight_p_fall_8"], 0.24, places=9)
        self.assertAlmostEqual(weight["weight_n_rise_8"], 0.24, places=9)
        self.assertAlmostEqual(weight["weight_p_rise_1"], 0.001875, places=9)
        self.assertAlmostEqual(weight["weight_n_residue"], 0.001875, places=9)
        self.assertEqual(len(weight), 8 * 4 + 2)

    def test_heavy_half_lands_on_its_own_weight(self):
        print("model blocks: a heavy up7 half shows on rise of p and fall of n only")
        weight = model_blocks.weights(model_blocks.step_pairs(ideal_steps(heavy="up7")))
        self.assertAlmostEqual(weight["weight_p_rise_7"], 0.18, places=9)
        self.assertAlmostEqual(weight["weight_n_fall_7"], 0.18, places=9)
        self.assertAlmostEqual(weight["weight_p_fall_7"], 0.12, places=9)
        self.assertAlmostEqual(weight["weight_n_rise_7"], 0.12, places=9)

    def test_drift_cancels(self):
        print("model blocks: a steady droop of both plates leaves the weights alone")
        values = ideal_steps()
        for name in values:
            values[name] -= 5e-6 * int(name[1:3])
        weight = model_blocks.weights(model_blocks.step_pairs(values))
        self.assertAlmostEqual(weight["weight_p_fall_4"], 0.015, places=9)
        self.assertAlmostEqual(weight["weight_n_fall_4"], 0.015, places=9)

    def test_swapped_sides_fail(self):
        print("model blocks: a DAC whose sides are swapped is refused")
        values = ideal_steps()
        for name in list(values):
            if name.endswith("_p"):
                other = name[:-1] + "n"
                if other in values:
                    values[name], values[other] = values[other], values[name]
        with self.assertRaises(ValueError):
            model_blocks.weights(model_blocks.step_pairs(values))

    def test_missing_and_garbled_probes_fail(self):
        print("model blocks: a missing or nan probe fails")
        values = ideal_steps()
        del values["w10_top_n"]
        with self.assertRaises(KeyError):
            model_blocks.step_pairs(values)
        values = ideal_steps()
        values["w03_top_p"] = float("nan")
        with self.assertRaises(ValueError):
            model_blocks.step_pairs(values)


class FeedthroughTest(unittest.TestCase):
    def test_known_feedthrough_both_signs(self):
        print("model blocks: an integrator that follows 0.2% of the top plates, then -0.1%")
        self.assertAlmostEqual(model_blocks.feedthrough(ideal_steps(follow=0.002)), 0.002, places=12)
        self.assertAlmostEqual(model_blocks.feedthrough(ideal_steps(follow=-0.001)), -0.001, places=12)

    def test_droop_leaves_no_feedthrough(self):
        print("model blocks: a droop of one integrator node alone is not taken for feedthrough")
        values = ideal_steps()
        for name in values:
            if "_int_p" in name:
                values[name] -= 5e-6 * int(name[1:3])
        self.assertLess(abs(model_blocks.feedthrough(values)), 1e-5)

    def test_missing_integrator_probe_fails(self):
        print("model blocks: a missing integrator probe fails")
        values = ideal_steps(follow=0.002)
        del values["w02_int_n"]
        with self.assertRaises(KeyError):
            model_blocks.feedthrough(values)


class BalanceTest(unittest.TestCase):
    def readings(self, error):
        weight = ideal_weights()
        values = {}
        for index, volts in enumerate(make_model_deck.BALANCE_INPUTS):
            code = make_model_deck.balance_code(volts)
            top = volts + model_blocks.dac_output(code, weight) + error(volts)
            values[f"b{index}_input"] = volts
            values[f"b{index}_top_p"] = MIDDLE + top / 2
            values[f"b{index}_top_n"] = MIDDLE - top / 2
        return weight, values

    def test_known_error_curve(self):
        print("model blocks: a cubic balance error comes back at each input, with its sign")
        weight, values = self.readings(lambda volts: 1e-3 * volts ** 3)
        points = model_blocks.balance_errors(values, weight)
        self.assertEqual(len(points), 9)
        self.assertAlmostEqual(points[0][1], -0.729e-3, places=9)
        self.assertAlmostEqual(points[-1][1], 0.729e-3, places=9)
        self.assertAlmostEqual(points[4][1], 0.0, places=9)

    def test_dac_output_signs(self):
        print("model blocks: all bits down moves the plates down by the sum of the weights")
        weight = ideal_weights()
        self.assertAlmostEqual(model_blocks.dac_output(255, weight), -0.95625, places=9)
        self.assertAlmostEqual(model_blocks.dac_output(0, weight), 0.95625, places=9)
        self.assertAlmostEqual(model_blocks.dac_output(128, weight), -0.48 + 0.47625, places=9)

    def test_inputs_out_of_order_fail(self):
        print("model blocks: balance inputs that do not rise are refused")
        weight, values = self.readings(lambda volts: 0.0)
        values["b3_input"], values["b4_input"] = values["b4_input"], values["b3_input"]
        with self.assertRaises(ValueError):
            model_blocks.balance_errors(values, weight)


class LeakTest(unittest.TestCase):
    def share(self, alpha, integrator=0.06, top=-0.06):
        after = alpha * integrator + (1 - alpha) * top
        return {"share_before_top_p": MIDDLE + top / 2, "share_before_top_n": MIDDLE - top / 2,
                "share_before_int_p": MIDDLE + integrator / 2, "share_before_int_n": MIDDLE - integrator / 2,
                "share_after_int_p": MIDDLE + after / 2, "share_after_int_n": MIDDLE - after / 2}

    def test_known_alpha_both_ways(self):
        print("model blocks: alpha 0.75 and 0.6 from shares in both directions")
        self.assertAlmostEqual(model_blocks.leak(self.share(0.75)), 0.75, places=9)
        self.assertAlmostEqual(model_blocks.leak(self.share(0.6, integrator=-0.05, top=0.07)), 0.6, places=9)

    def test_no_share_fails(self):
        print("model blocks: a share that did not happen, or equal voltages, is refused")
        with self.assertRaises(ValueError):
            model_blocks.leak(self.share(1.0))
        with self.assertRaises(ValueError):
            model_blocks.leak(self.share(0.75, integrator=0.01, top=0.01))


class ComparatorLineTest(unittest.TestCase):
    def searches(self, gain, offset, loads=(0.01, -0.01)):
        step = model_blocks.SEARCH_STEP
        values = {}
        for index, load in enumerate(loads, start=1):
            threshold = -offset - gain * load
            values[f"search_probe_{index}"] = 500e-9 * index
            values[f"search_top_{index}"] = threshold - step / 2
            values[f"search_integrator_{index}"] = load
        return values

    def test_known_gain_and_offset(self):
        print("model blocks: g 3 and offset -5 mV, then g 2.5 and offset 8 mV")
        gain, offset = model_blocks.comparator_line(self.searches(3.0, -0.005))
        self.assertAlmostEqual(gain, 3.0, places=9)
        self.assertAlmostEqual(offset, -0.005, places=9)
        gain, offset = model_blocks.comparator_line(self.searches(2.5, 0.008, loads=(-0.012, 0.009)))
        self.assertAlmostEqual(gain, 2.5, places=9)
        self.assertAlmostEqual(offset, 0.008, places=9)

    def test_wrong_sign_fails(self):
        print("model blocks: an aux pair that subtracts is refused")
        with self.assertRaises(ValueError):
            model_blocks.comparator_line(self.searches(-3.0, 0.0))

    def test_missing_search_fails(self):
        print("model blocks: a search that printed nothing fails")
        values = self.searches(3.0, 0.0)
        del values["search_top_2"]
        with self.assertRaises(KeyError):
            model_blocks.comparator_line(values)


class SearchProbeTest(unittest.TestCase):
    def search_log(self, name):
        with open(os.path.join(CASES, name), encoding="ascii") as handle:
            return command_bench.readings(handle.read())

    def test_good_log(self):
        print("model blocks: a threshold log at tt gives its probe times, g 3.041 and offset -0.264 mV")
        values = self.search_log("threshold_search_good.log")
        first, second = model_blocks.search_probes(values)
        self.assertAlmostEqual(first, 572.513e-9, delta=1e-12)
        self.assertAlmostEqual(second, 1088.14e-9, delta=1e-11)
        gain, offset = model_blocks.comparator_line(values)
        self.assertAlmostEqual(gain, 3.04094, places=4)
        self.assertAlmostEqual(offset, -0.2636e-3, delta=0.2e-6)

    def assert_refused(self, values):
        with self.assertRaises(ValueError):
            model_blocks.search_probes(values)
        with self.assertRaises(ValueError):
            model_blocks.comparator_line(values)

    def test_missing_second_probe_fails(self):
        print("model blocks: a threshold log without its second probe time is refused")
        values = self.search_log("threshold_search_second_probe_missing.log")
        self.assertIn("search_top_2", values)
        self.assert_refused(values)

    def test_probes_out_of_order_fail(self):
        print("model blocks: a threshold log whose second probe comes first is refused")
        self.assert_refused(self.search_log("threshold_search_probes_reversed.log"))

    def test_reused_or_garbled_probe_fails(self):
        print("model blocks: a second probe equal to the first, or nan, is refused")
        values = self.search_log("threshold_search_good.log")
        values["search_probe_2"] = values["search_probe_1"]
        with self.assertRaises(ValueError):
            model_blocks.search_probes(values)
        values["search_probe_2"] = float("nan")
        with self.assertRaises(ValueError):
            model_blocks.search_probes(values)

    def test_refused_run_gives_nothing(self):
        print("model blocks: the log of a search that the deck refused holds no figures to read")
        values = self.search_log("threshold_search_refused.log")
        with self.assertRaises(ValueError):
            model_blocks.search_probes(values)


class AgreementTest(unittest.TestCase):
    def test_model_codes_by_time(self):
        print("agreement: model codes are matched to conversions by their valid edge")
        times = [agreement_bench.FIRST_START_NS + index * 500 + 27 * 15.625 - 7.8 for index in range(9)]
        codes = list(range(100, 109))
        self.assertEqual(agreement_bench.model_codes(times, codes), codes)
        with self.assertRaises(ValueError):
            agreement_bench.model_codes(times[:8], codes[:8])

    def test_largest_difference_both_orders(self):
        print("agreement: the largest difference, whichever code is higher")
        self.assertEqual(agreement_bench.largest_difference([10, 20, 30], [11, 18, 30]), 2)
        self.assertEqual(agreement_bench.largest_difference([11, 18, 30], [10, 20, 30]), 2)
        with self.assertRaises(ValueError):
            agreement_bench.largest_difference([1, 2], [1])

    def test_unread_transistor_code_fails(self):
        print("agreement: a transistor code that was not read fails")
        values = {f"code_{index}": 200.0 for index in range(9)}
        self.assertEqual(agreement_bench.transistor_codes(values), [200] * 9)
        values["code_4"] = -1.0
        with self.assertRaises(ValueError):
            agreement_bench.transistor_codes(values)

    def test_stimulus_follows_the_deck(self):
        print("agreement: the model's stimulus changes where the transistor deck's does")
        lines = [line.split() for line in agreement_bench.stimulus().splitlines()]
        self.assertEqual(lines[1], ["515.625", "-0.9", "1", "0"])
        self.assertEqual(lines[2], ["516.625", "-0.45", "1", "0"])
        self.assertEqual(lines[10], ["2516.625", "0.3", "0", "0"])


if __name__ == "__main__":
    unittest.main()

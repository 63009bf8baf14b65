"""Tests of the datasheet plots' reading of signoff runs"""

import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))

import make_plots  # noqa: E402

RUNS = Path(__file__).parent / "cases" / "runs"
NOISE_LOG = Path("spec/noise/tt_temp_85/command.log")
POWER_LOG = Path("spec/power/tt/run.log")
VALUES = Path("spec/values.csv")


class RunCopy(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="make_plots_"))
        self.runs = self.folder / "runs"
        shutil.copytree(RUNS, self.runs)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edit(self, relative, old, new):
        path = self.runs / relative
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))


class Known(unittest.TestCase):
    def test_noise(self):
        print("make_plots: the noise run at tt, 85 C gives its four terms, the sample run left aside")
        figures, where = make_plots.noise_figures(RUNS)
        self.assertEqual(where, "tt temp=85")
        self.assertEqual(figures, {"sampling_uvrms": 32.98, "integrator_uvrms": 28.36, "comparator_uvrms": 47.09,
                                   "inband_uvrms": 64.10})

    def test_power(self):
        print("make_plots: the power run at tt gives vdd, vrefp and the total, not the measure lines")
        figures, where = make_plots.power_figures(RUNS)
        self.assertEqual(where, "tt")
        self.assertEqual(figures, {"vdd_uw": 9.77413, "vrefp_uw": 1.94611, "total_uw": 11.7202})

    def test_model_label(self):
        print("make_plots: a parameter file in a signoff model run is labelled with its corner")
        self.assertEqual(make_plots.model_label("build/signoff/hears/spec/model/tt/model_parameters.txt"),
                         "model at tt")
        self.assertEqual(make_plots.model_label("build/signoff/hears/spec/model/tt_sample_2/model_parameters.txt"),
                         "model at tt sample 2")
        self.assertEqual(make_plots.model_label("/tmp/parameters.txt"), "model")


class Refused(RunCopy):
    def test_missing_figure(self):
        print("make_plots: a noise log without the comparator term fails, never a zero bar")
        self.edit(NOISE_LOG, "comparator_uvrms = 47.09\n", "")
        with self.assertRaises(make_plots.PlotError):
            make_plots.noise_figures(self.runs)

    def test_figure_printed_twice(self):
        print("make_plots: a log that prints vdd_uw twice with different values fails")
        self.edit(POWER_LOG, "vdd_uw = 9.77413\n", "vdd_uw = 9.77413\nvdd_uw = 8.5\n")
        with self.assertRaises(make_plots.PlotError):
            make_plots.power_figures(self.runs)

    def test_failed_run(self):
        print("make_plots: a power run that signoff recorded no figure for fails, though its log prints one")
        self.edit(VALUES, "power,tt,11.7202,uW,schematic\n", "")
        with self.assertRaises(make_plots.PlotError):
            make_plots.power_figures(self.runs)

    def test_log_against_record(self):
        print("make_plots: an in-band total that differs from signoff's record fails")
        self.edit(VALUES, "inband_noise,tt temp=85,64.1,", "inband_noise,tt temp=85,66.1,")
        with self.assertRaises(make_plots.PlotError):
            make_plots.noise_figures(self.runs)

    def test_parts_against_total(self):
        print("make_plots: vdd and vrefp that do not add up to the total fail")
        self.edit(POWER_LOG, "vrefp_uw = 1.94611", "vrefp_uw = 2.94611")
        with self.assertRaises(make_plots.PlotError):
            make_plots.power_figures(self.runs)

    def test_two_nominal_runs(self):
        print("make_plots: two nominal tt noise runs are ambiguous and fail")
        shutil.copytree(self.runs / "spec/noise/tt_temp_85", self.runs / "spec/noise/tt_temp_27")
        with self.assertRaises(make_plots.PlotError):
            make_plots.noise_figures(self.runs)

    def test_missing_run(self):
        print("make_plots: a missing power run, log or values file fails")
        (self.runs / POWER_LOG).unlink()
        with self.assertRaises(make_plots.PlotError):
            make_plots.power_figures(self.runs)
        shutil.rmtree(self.runs / "spec/power")
        with self.assertRaises(make_plots.PlotError):
            make_plots.power_figures(self.runs)
        (self.runs / VALUES).unlink()
        with self.assertRaises(make_plots.PlotError):
            make_plots.noise_figures(self.runs)

    def test_garbled_values(self):
        print("make_plots: a values file with an unread number fails")
        self.edit(VALUES, "inband_noise,tt temp=85,64.1,", "inband_noise,tt temp=85,sixty,")
        with self.assertRaises(make_plots.PlotError):
            make_plots.noise_figures(self.runs)


if __name__ == "__main__":
    unittest.main()

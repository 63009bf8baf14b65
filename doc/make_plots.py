#!/usr/bin/env python3
"""Makes the datasheet plots: the model's spectrum, SNDR sweeps and code density, and the noise and power bars."""

import argparse
import concurrent.futures
import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import code_density  # noqa: E402
import spectrum  # noqa: E402

FULL_SCALE_V = 1.0
CONVERSIONS = 8192
DISCARD = 16
TONE = 40e3
LEVEL_DBFS = -1.0
SWEEP_FREQUENCIES = numpy.geomspace(5e3, 120e3, 8)
# 6 dB steps, with -3 and -1 dBFS to show the peak before the code range clips
SWEEP_LEVELS = numpy.sort(numpy.concatenate([numpy.arange(-60.0, 0.1, 6.0), [-3.0, -1.0]]))

# The ramp overdrives each end by about 5 LSB and gives about 63 hits a code.
RAMP_AMPLITUDE = 1.02
RAMP_CONVERSIONS = 32768

NOISE_BENCH = "noise"
NOISE_ROW = "inband_noise"
NOISE_LOG = "command.log"
NOISE_FIGURES = {"sampling_uvrms": "sampling", "integrator_uvrms": "integrator",
                 "comparator_uvrms": "comparator", "inband_uvrms": "in band, total"}
POWER_BENCH = "power"
POWER_ROW = "power"
POWER_LOG = "run.log"
POWER_FIGURES = {"vdd_uw": "vdd", "vrefp_uw": "vrefp", "total_uw": "total"}
CORNER = "tt"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SIMULATOR_ERROR = re.compile(r"^(ERROR|FATAL)\b", re.MULTILINE)

WIDTH_IN = 8.0
HEIGHT_IN = 4.5
DPI = 100


class PlotError(Exception):
    pass


# signoff run folders

def log_figures(path, names):
    """The named 'name = value' figures of a log, each of which must be printed with one value."""
    try:
        text = Path(path).read_text(encoding="ascii", errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            values.setdefault(match.group(1), set()).add(float(match.group(2)))
    missing = [name for name in names if name not in values]
    if missing:
        raise PlotError(f"{path} prints no {', '.join(missing)}")
    for name, found in values.items():
        if len(found) != 1:
            raise PlotError(f"{path} prints {len(found)} different values of {name}")
    return {name: values[name].pop() for name in names}


def corner_folder(runs, bench, corner=CORNER):
    """The one run folder of a bench at a corner, nominal sample, at whatever temperature the row sets."""
    bench_folder = Path(runs) / "spec" / bench
    if not bench_folder.is_dir():
        raise PlotError(f"{bench_folder} is missing, so the {bench} testbench did not run")
    folders = [folder for folder in sorted(bench_folder.iterdir()) if folder.is_dir() and "sample" not in folder.name
               and (folder.name == corner or folder.name.startswith(corner + "_"))]
    if len(folders) != 1:
        raise PlotError(f"{bench_folder} holds {len(folders)} nominal {corner} runs, expected 1")
    return folders[0]


def recorded_value(runs, row, folder):
    """The value that signoff recorded for a row from one run folder; a run that failed has none."""
    path = Path(runs) / "spec" / "values.csv"
    try:
        with open(path, newline="", encoding="ascii") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    try:
        matches = [entry for entry in rows if entry["row"] == row
                   and entry["where"].replace(" ", "_").replace("=", "_") == folder.name]
        if len(matches) != 1:
            raise PlotError(f"{path} holds {len(matches)} values of {row} for {folder.name}, so that run did not "
                            "give a figure")
        return matches[0]["where"], float(matches[0]["value"])
    except (KeyError, TypeError, ValueError) as error:
        raise PlotError(f"{path} does not parse: {error}") from error


def bench_figures(runs, bench, log, names, row, total):
    """Figures of a bench at tt, after checking that signoff recorded the same total from that run."""
    folder = corner_folder(runs, bench)
    figures = log_figures(folder / log, names)
    where, value = recorded_value(runs, row, folder)
    if not math.isclose(value, figures[total], rel_tol=1e-4, abs_tol=1e-9):
        raise PlotError(f"{folder / log} gives {total} = {figures[total]}, but signoff recorded {value} for {row}")
    return figures, where


def noise_figures(runs):
    return bench_figures(runs, NOISE_BENCH, NOISE_LOG, list(NOISE_FIGURES), NOISE_ROW, "inband_uvrms")


def power_figures(runs):
    figures, where = bench_figures(runs, POWER_BENCH, POWER_LOG, list(POWER_FIGURES), POWER_ROW, "total_uw")
    parts = figures["vdd_uw"] + figures["vrefp_uw"]
    if not math.isclose(parts, figures["total_uw"], rel_tol=1e-3):
        raise PlotError(f"vdd and vrefp add up to {parts} uW, but the total is {figures['total_uw']} uW")
    return figures, where


# model runs

class Model:
    def __init__(self, testbench, parameters, seed, folder):
        self.testbench = Path(testbench)
        self.parameters = Path(parameters)
        self.seed = seed
        self.folder = Path(folder)

    def run(self, name, conversions, **plusargs):
        """Codes of one model testbench run, which must finish with every conversion it was asked for."""
        codes_path = self.folder / f"{name}.txt"
        codes_path.unlink(missing_ok=True)
        command = ["vvp", "-n", str(self.testbench), f"+params={self.parameters}", f"+codes={codes_path}",
                   f"+seed={self.seed}", "+noise=1", f"+conversions={conversions}"]
        command += [f"+{key}={value}" for key, value in plusargs.items()]
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False)
        (self.folder / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0 or SIMULATOR_ERROR.search(result.stdout + result.stderr):
            tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
            raise PlotError(f"the model run {name} failed (exit {result.returncode}):\n{tail}")
        try:
            codes = spectrum.read_codes(codes_path, result.stdout)
        except (OSError, ValueError) as error:
            raise PlotError(f"the model run {name} left no usable codes: {error}") from error
        if codes.size != conversions:
            raise PlotError(f"the model run {name} wrote {codes.size} conversions, {conversions} asked for")
        return codes

    def sine(self, name, frequency, level_dbfs):
        amplitude = float(FULL_SCALE_V * 10 ** (level_dbfs / 20))
        return self.run(name, CONVERSIONS, stimulus="sine", amplitude=repr(amplitude),
                        frequency=repr(float(frequency)), discard=DISCARD)

    def ramp(self, name):
        return self.run(name, RAMP_CONVERSIONS, stimulus="ramp", amplitude=repr(RAMP_AMPLITUDE), plain=1)


def measured_sndr(codes, signal_bin, what):
    try:
        return spectrum.sndr(codes, signal_bin)
    except ValueError as error:
        raise PlotError(f"{what}: {error}") from error


def model_label(parameters):
    """'model at tt' for a parameter file in a signoff model run folder, else 'model'."""
    path = Path(parameters).resolve()
    if path.parent.parent.name == "model":
        return f"model at {path.parent.name.replace('_', ' ')}"
    return "model"


# plots

def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN if rows == 1 else 1.3 * HEIGHT_IN),
                                   sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path, caption):
    from matplotlib import pyplot
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)

    # reduce to a palette, which keeps the dense DNL trace under 100 kB
    from PIL import Image
    with Image.open(path) as image:
        reduced = image.convert("RGB").quantize(colors=128)
    reduced.save(path, optimize=True)
    print(f"make_plots: wrote {path} ({Path(path).stat().st_size / 1024:.0f} kB)")


def plot_spectrum(path, codes, signal_bin, frequency, value, caption):
    levels = spectrum.spectrum_dbfs(codes)
    frequencies = numpy.arange(levels.size) * spectrum.SAMPLE_RATE / (2 * (levels.size - 1))
    figure, (axes,) = new_figure()
    axes.semilogx(frequencies[1:], levels[1:], linewidth=0.6, color="tab:blue",
                  label=f"{LEVEL_DBFS:g} dBFS at {frequency / 1e3:.2f} kHz, SNDR {value:.1f} dB")
    axes.axvline(spectrum.SAMPLE_RATE / (2 * spectrum.OVERSAMPLING), color="tab:red", linestyle="--", linewidth=1,
                 label="band edge, 125 kHz")
    axes.set_xlim(frequencies[1], frequencies[-1])
    axes.set_ylim(max(numpy.min(levels[1:]), -180) - 5, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"HEARS model output spectrum, {len(codes)} conversions, no window")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(figure, path, caption)


def plot_sweep(path, x, values, xlabel, title, caption, logarithmic=False):
    figure, (axes,) = new_figure()
    axes.plot(x, values, marker="o", color="tab:blue")
    if logarithmic:
        from matplotlib.ticker import ScalarFormatter
        axes.set_xscale("log")
        axes.xaxis.set_major_formatter(ScalarFormatter())

    # keep a span of tens of dB, so that a few tenths do not fill the plot
    axes.set_ylim(10 * math.floor(min(values) / 10 - 0.5), 10 * math.ceil(max(values) / 10 + 0.5))
    axes.set_xlabel(xlabel)
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, path, caption)


def plot_code_density(path, result, caption):
    figure, (dnl_axes, inl_axes) = new_figure(rows=2)
    dnl_axes.plot(result.codes, result.dnl, linewidth=0.7, color="tab:blue")
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_title(f"HEARS model plain-mode code density, max |DNL| {abs(result.worst_dnl):.2f} LSB, "
                       f"max |INL| {abs(result.worst_inl):.2f} LSB")
    inl_axes.plot(result.codes, result.inl, linewidth=0.7, color="tab:orange")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    for axes in (dnl_axes, inl_axes):
        axes.grid(True, linewidth=0.3)
    save(figure, path, caption)


def plot_bars(path, figures, labels, unit, title, caption):
    figure, (axes,) = new_figure()
    names = list(labels)
    values = [figures[name] for name in names]
    bars = axes.bar([labels[name] for name in names], values, color="tab:blue")
    bars[-1].set_color("tab:gray")
    axes.bar_label(bars, labels=[f"{value:.1f}" for value in values], fontsize=8)
    axes.set_ylabel(unit)
    axes.set_title(title)
    axes.grid(True, axis="y", linewidth=0.3)
    save(figure, path, caption)


# main

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", required=True, help="model parameter file of 'name = value' lines")
    parser.add_argument("--tb", required=True, help="compiled model testbench")
    parser.add_argument("--runs", required=True, help="signoff run folder, for the noise and power figures")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the plots")
    parser.add_argument("--work", default=str(ROOT / "build" / "plots"), help="folder for the model runs' codes")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=1, help="model runs at once, one thread each")
    arguments = parser.parse_args()

    # check the inputs
    if not shutil.which("vvp"):
        raise PlotError("vvp is missing, so the model testbench cannot run")
    for option, path in (("--parameters", arguments.parameters), ("--tb", arguments.tb)):
        if not Path(path).is_file():
            raise PlotError(f"{option} {path} does not exist")
    if not Path(arguments.runs).is_dir():
        raise PlotError(f"--runs {arguments.runs} does not exist")
    out = Path(arguments.out)
    work = Path(arguments.work)
    out.mkdir(parents=True, exist_ok=True)
    work.mkdir(parents=True, exist_ok=True)

    # read signoff's figures first, so that a missing one stops the script before the model runs
    noise, noise_where = noise_figures(arguments.runs)
    power, power_where = power_figures(arguments.runs)

    model = Model(arguments.tb, arguments.parameters, arguments.seed, work)
    label = model_label(arguments.parameters)
    source = f"HEARS {label}, parameters {arguments.parameters}, seed {arguments.seed}"
    print(f"make_plots: {source}")

    # choose the tones
    signal_bin, frequency = spectrum.coherent_tone(CONVERSIONS, TONE)
    sweep_tones = spectrum.coherent_tones(CONVERSIONS, SWEEP_FREQUENCIES)

    # run the model
    jobs = {"spectrum": (model.sine, "spectrum", frequency, LEVEL_DBFS)}
    for tone_bin, tone_frequency in sweep_tones:
        jobs[f"frequency_{tone_bin}"] = (model.sine, f"frequency_{tone_bin}", tone_frequency, LEVEL_DBFS)
    for level in SWEEP_LEVELS:
        jobs[f"level_{level:+.0f}"] = (model.sine, f"level_{level:+.0f}", frequency, level)
    jobs["ramp"] = (model.ramp, "ramp")
    print(f"make_plots: {len(jobs)} model runs, {arguments.jobs} at once")
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs)
    try:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
        codes = {name: future.result() for name, future in futures.items()}
    finally:
        pool.shutdown(cancel_futures=True)

    # spectrum
    value = measured_sndr(codes["spectrum"], signal_bin, "spectrum")
    print(f"make_plots: SNDR {value:.2f} dB at {LEVEL_DBFS:g} dBFS, {frequency:.2f} Hz")
    plot_spectrum(out / "model_spectrum.png", codes["spectrum"], signal_bin, frequency, value,
                  f"{source}, {CONVERSIONS} conversions after {DISCARD} discarded")

    # SNDR against frequency
    values = []
    for tone_bin, tone_frequency in sweep_tones:
        values.append(measured_sndr(codes[f"frequency_{tone_bin}"], tone_bin, f"{tone_frequency:.2f} Hz"))
        print(f"make_plots: SNDR {values[-1]:.2f} dB at {LEVEL_DBFS:g} dBFS, {tone_frequency:.2f} Hz")
    plot_sweep(out / "model_sndr_frequency.png", [tone[1] / 1e3 for tone in sweep_tones], values,
               "tone frequency (kHz)", f"HEARS model SNDR against tone frequency, {LEVEL_DBFS:g} dBFS", source,
               logarithmic=True)

    # SNDR against amplitude
    values = []
    for level in SWEEP_LEVELS:
        values.append(measured_sndr(codes[f"level_{level:+.0f}"], signal_bin, f"{level:g} dBFS"))
        print(f"make_plots: SNDR {values[-1]:.2f} dB at {level:g} dBFS, {frequency:.2f} Hz")
    plot_sweep(out / "model_sndr_amplitude.png", SWEEP_LEVELS, values, "input level (dBFS)",
               f"HEARS model SNDR against input level at {frequency / 1e3:.2f} kHz", source)

    # code density
    try:
        result = code_density.linearity(codes["ramp"])
    except ValueError as error:
        raise PlotError(f"ramp: {error}") from error
    print(f"make_plots: max |DNL| {abs(result.worst_dnl):.3f} LSB (DNL {result.worst_dnl:+.3f} at code "
          f"{result.worst_dnl_code}), max |INL| {abs(result.worst_inl):.3f} LSB (INL {result.worst_inl:+.3f} at code "
          f"{result.worst_inl_code})")
    plot_code_density(out / "model_code_density.png", result,
                      f"{source}, plain mode, ramp of +-{RAMP_AMPLITUDE} V over {RAMP_CONVERSIONS} conversions")

    # noise and power
    for name, text in NOISE_FIGURES.items():
        print(f"make_plots: noise {text} {noise[name]:.2f} uV rms")
    plot_bars(out / "noise_breakdown.png", noise, NOISE_FIGURES, "input-referred noise in band (uV rms)",
              f"HEARS noise estimate at {noise_where}",
              f"signoff run {arguments.runs}, {NOISE_BENCH} testbench at {noise_where}")
    for name, text in POWER_FIGURES.items():
        print(f"make_plots: power {text} {power[name]:.2f} uW")
    plot_bars(out / "power_breakdown.png", power, POWER_FIGURES, "power (uW)",
              f"HEARS supply and reference power at {power_where}",
              f"signoff run {arguments.runs}, {POWER_BENCH} testbench at {power_where}, controller excluded")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"make_plots: {error}", file=sys.stderr)
        sys.exit(1)

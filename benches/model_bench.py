#!/usr/bin/env python3
"""Model testbench: block runs at the run's corner and sample, then the real-number model in Icarus.

The block runs give every parameter of the model (benches/model_blocks.py). The model then
converts a -1 dBFS sine on the coherent bin nearest 40 kHz, 8192 times, for the SNDR over the
band, and a plain-mode ramp for a code-density test.
"""

import os
import subprocess
import sys

import code_density
import model_blocks
import spectrum
from command_bench import corner, run

SOURCES = ["rtl/hears_control.sv", "model/hears_core_model.sv", "model/hears_model_tb.sv"]
CONVERSIONS = 8192
TONE_HZ = 40e3
AMPLITUDE = 0.8913
RAMP_AMPLITUDE = 1.0
SEED = 1


def compile_model(folder):
    target = os.path.join(folder, "hears_model_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", target] + SOURCES, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed on the model: {result.stderr.strip()}")
    return target


def simulate_model(testbench, folder, name, arguments):
    """One model run; its codes as read from the file it wrote."""
    codes = os.path.join(folder, f"{name}.codes")
    command = ["vvp", "-n", testbench, f"+codes={codes}"] + arguments
    print(f"model bench: running {name}", flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, f"{name}.log"), "w", encoding="ascii", errors="replace") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"{name}: the model run failed, see {name}.log")
    return spectrum.read_codes(codes, result.stdout)


def main():
    root, header, netlist, folder = corner()
    reference = float(os.environ["SIGNOFF_VREF"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # parameters from the block runs
    parameters, unit = model_blocks.measure(root, header, netlist, folder, reference, temperature)
    path = os.path.join(folder, "model_parameters.txt")
    model_blocks.write(parameters, path)
    testbench = compile_model(folder)
    common = [f"+params={path}", f"+seed={SEED}", "+noise=1"]

    # sine on the coherent bin nearest 40 kHz
    signal_bin, frequency = spectrum.coherent_tone(CONVERSIONS, TONE_HZ)
    codes = simulate_model(testbench, folder, "sine", common + [
        "+stimulus=sine", f"+amplitude={AMPLITUDE}", f"+frequency={frequency!r}",
        f"+conversions={CONVERSIONS}", "+discard=16"])
    sndr = spectrum.sndr(codes, signal_bin)

    # plain-mode ramp for DNL and INL
    ramp = simulate_model(testbench, folder, "ramp", common + [
        "+stimulus=ramp", "+plain=1", f"+amplitude={RAMP_AMPLITUDE}", f"+conversions={CONVERSIONS}"])
    linearity = code_density.linearity(ramp)

    print("model: the block runs' parameters on the core, then the real-number model's figures")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"unit_ff = {unit:.4f}")
    print(f"tone_hz = {frequency:.1f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"dnl_lsb = {abs(linearity.worst_dnl):.3f}")
    print(f"inl_lsb = {abs(linearity.worst_inl):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(run("model_bench", main))

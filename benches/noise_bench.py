#!/usr/bin/env python3
"""In-band noise testbench: kT/C terms from measured capacitances, the comparator from .noise.

The figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in
a transient, so each sampled term is kT/C of node capacitances that charge steps measure on the
netlist under test, and the comparator term is its .noise density at the integration-phase
bias, integrated over 1/(2 T_int).
"""

import os
import sys

import numpy

import noise_math
from command_bench import corner, prepare, readings, run, simulate

OVERSAMPLING = 8


def measure(root, header, netlist_path, folder):
    """Capacitances, integration time, gain ratio and the comparator's density at the held bias."""

    # node capacitances of one side from charge steps
    with open("benches/noise_capacitance.sp", encoding="ascii") as handle:
        deck = handle.read()
    steps = readings(simulate("capacitance", prepare(deck, root, header, netlist_path, {}), folder))
    top = noise_math.step_capacitance(steps["top_charge_fc"] * 1e-15, steps["top_before"], steps["top_after"])
    integrator = noise_math.step_capacitance(steps["integrator_charge_fc"] * 1e-15, steps["int_before"],
                                             steps["int_after"])
    alpha = noise_math.leak(top, integrator)
    print(f"noise: top plate {top * 1e12:.4f} pF, integrator {integrator * 1e12:.4f} pF, alpha {alpha:.4f}")

    # integration time from a short transient
    with open("benches/noise_integration.sp", encoding="ascii") as handle:
        deck = handle.read()
    timing = readings(simulate("integration", prepare(deck, root, header, netlist_path, {}), folder))
    integration_time = timing["integration_ns"] * 1e-9

    # density and gain ratio at the held bias
    with open("benches/noise_density.sp", encoding="ascii") as handle:
        deck = handle.read()
    held = readings(simulate("density", prepare(deck, root, header, netlist_path, {}), folder))
    if not held["main_gain"] > 0:
        raise ValueError(f"main-pair gain {held['main_gain']} at the held bias")
    gain_ratio = held["aux_gain"] / held["main_gain"]
    data = numpy.loadtxt(os.path.join(folder, "density.txt"), ndmin=2)
    if data.shape[1] < 2:
        raise ValueError("density.txt has no value column")
    frequency, spectrum = data[:, 0], data[:, 1]
    comparing, decision = noise_math.comparator_noise(frequency, spectrum ** 2, integration_time, alpha,
                                                      gain_ratio, OVERSAMPLING)
    return {"top": top, "integrator": integrator, "integration_time": integration_time,
            "gain_ratio": gain_ratio, "comparator": comparing, "decision": decision}


def main():
    root, header, netlist_path, folder = corner()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    held = measure(root, header, netlist_path, folder)
    top, integrator = held["top"], held["integrator"]
    integration_time, gain_ratio = held["integration_time"], held["gain_ratio"]
    comparing, decision = held["comparator"], held["decision"]

    sampling = noise_math.sampling_noise(top, temperature, OVERSAMPLING)
    integrating = noise_math.integrator_noise(top, integrator, gain_ratio, temperature, OVERSAMPLING)
    inband = noise_math.total(sampling, integrating, comparing)

    print("noise: every figure below is an estimate from capacitances and a held-bias .noise")
    print(f"top_plate_pf = {top * 1e12:.4f}")
    print(f"integrator_pf = {integrator * 1e12:.4f}")
    print(f"integration_ns = {integration_time * 1e9:.4f}")
    print(f"gain_ratio = {gain_ratio:.4f}")
    print(f"comparator_decision_uvrms = {decision * 1e6:.2f}")
    print(f"sampling_uvrms = {sampling * 1e6:.2f}")
    print(f"integrator_uvrms = {integrating * 1e6:.2f}")
    print(f"comparator_uvrms = {comparing * 1e6:.2f}")
    print(f"inband_uvrms = {inband * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(run("noise_bench", main))

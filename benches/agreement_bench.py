#!/usr/bin/env python3
"""Model agreement: the same conversions on the extracted core and on the model, code by code.

The transistor run converts the plain testbench's five inputs and then four shaping conversions
of 0.3 V. The model takes its parameters from block runs at the same corner and converts the same
input with its noise off, because ngspice's devices are silent in a transient.
"""

import os
import sys

import model_blocks
from command_bench import corner, prepare, readings, run, simulate
from model_bench import compile_model, simulate_model
from run_cost import transient_iterations

DECK = "benches/agreement.sp"
CYCLE_NS = 15.625
FIRST_START_NS = 265.625
CONVERSION_NS = 500.0
VALID_CYCLE = 27
PLAIN_INPUTS = (-0.9, -0.45, 0.0, 0.45, 0.9)
SHAPING_INPUT = 0.3
SHAPING_CONVERSIONS = 4
INPUT_LEAD_NS = 250.0
STOP_NS = 4733.75


def stimulus():
    """The transistor deck's input and plain pin as 'time_ns vin plain force' lines."""
    inputs = list(PLAIN_INPUTS) + [SHAPING_INPUT] * SHAPING_CONVERSIONS
    plain = [int(index < len(PLAIN_INPUTS)) for index in range(len(inputs))]
    lines = [f"0 {inputs[0]} {plain[0]} 0"]
    for index in range(1, len(inputs)):
        change = FIRST_START_NS + index * CONVERSION_NS - INPUT_LEAD_NS
        lines.append(f"{change} {inputs[index - 1]} {plain[index - 1]} 0")
        lines.append(f"{change + 1} {inputs[index]} {plain[index]} 0")
    lines.append(f"{STOP_NS} {inputs[-1]} {plain[-1]} 0")
    return "\n".join(lines) + "\n"


def transistor_codes(values, count=len(PLAIN_INPUTS) + SHAPING_CONVERSIONS):
    codes = []
    for index in range(count):
        code = values[f"code_{index}"]
        if not (0 <= code <= 511 and code == int(code)):
            raise ValueError(f"transistor code {index} read as {code}")
        codes.append(int(code))
    return codes


def model_codes(times, codes, count=len(PLAIN_INPUTS) + SHAPING_CONVERSIONS):
    """The model's code of each conversion, found by the time that its valid edge rises."""
    result = []
    for index in range(count):
        expected = FIRST_START_NS + index * CONVERSION_NS + VALID_CYCLE * CYCLE_NS
        matches = [code for time, code in zip(times, codes) if abs(time - expected) < 2 * CYCLE_NS]
        if len(matches) != 1:
            raise ValueError(f"{len(matches)} model conversions end near {expected} ns, expected 1")
        result.append(matches[0])
    return result


def largest_difference(first, second):
    if len(first) != len(second) or not first:
        raise ValueError(f"{len(first)} and {len(second)} codes cannot be compared")
    return max(abs(a - b) for a, b in zip(first, second))


def timed_codes(path, codes):
    """Times of a model run's codes, which simulate_model has already read and checked."""
    with open(path, encoding="ascii") as handle:
        times = [float(line.split()[0]) for line in handle.read().splitlines()]
    if len(times) != len(codes):
        raise ValueError(f"{path} holds {len(times)} lines for {len(codes)} codes")
    return times, [int(code) for code in codes]


def main():
    root, header, netlist, folder = corner()
    reference = float(os.environ["SIGNOFF_VREF"])

    # transistors
    with open(DECK, encoding="ascii") as handle:
        log = simulate("transistors", prepare(handle.read(), root, header, netlist, {}), folder)
    values = readings(log)
    transistors = transistor_codes(values)
    iterations = transient_iterations(log)

    # model parameters from the block runs, noise off
    parameters, unit = model_blocks.measure(root, header, netlist, folder, reference)
    if abs(unit - values["unit_ff"]) > 1e-6 * abs(unit):
        raise ValueError(f"a DAC unit is {values['unit_ff']} fF in the converter and {unit} fF in the block runs, "
                         "so they do not share one mismatch draw")
    parameters.update({"noise_sample": 0.0, "noise_share": 0.0, "noise_comparator": 0.0})
    path = os.path.join(folder, "model_parameters.txt")
    model_blocks.write(parameters, path)

    # model, same input
    stimulus_path = os.path.join(folder, "stimulus.txt")
    with open(stimulus_path, "w", encoding="ascii") as handle:
        handle.write(stimulus())
    testbench = compile_model(folder)
    codes = simulate_model(testbench, folder, "model", [f"+params={path}", "+noise=0", "+stimulus=pwl",
                                                         f"+pwl={stimulus_path}"])
    times, codes = timed_codes(os.path.join(folder, "model.codes"), codes)
    model = model_codes(times, codes)

    plain = len(PLAIN_INPUTS)
    print("agreement: transistor codes from the extracted core, model codes with the noise off")
    for index, (transistor, modelled) in enumerate(zip(transistors, model)):
        print(f"agreement: conversion {index}: transistors {transistor}, model {modelled}")
    print(f"unit_ff = {unit:.4f}")
    print(f"max_code_difference_lsb = {largest_difference(transistors[:plain], model[:plain])}")
    print(f"shaping_code_difference_lsb = {largest_difference(transistors[plain:], model[plain:])}")
    print(f"tran_iterations = {iterations}")
    return 0


if __name__ == "__main__":
    sys.exit(run("agreement_bench", main))

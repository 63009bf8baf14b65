#!/usr/bin/env python3
"""Forced-mode testbench: runs benches/forced.sp twice through one corner header.

The first run converts -0.9 and 0.9 V in plain mode. The line through those two codes places
the tester codes 64, 256 and 448 in volts, and the second run, at the same corner and mismatch
sample, forces each code against its level one LSB below and above.
"""

import sys

from command_bench import corner, prepare, readings, run, simulate
from run_cost import transient_iterations, transient_seconds

DECK = "benches/forced.sp"
TESTER_CODES = (64, 256, 448)
LINE_INPUTS = (-0.9, 0.9)
EXPECTED = (0, 1, 0, 1, 0, 1)


def levels(code_low, code_high, codes=TESTER_CODES, inputs=LINE_INPUTS):
    """Inputs one LSB below and above each tester code's level on the line through two codes."""
    if code_high <= code_low:
        raise ValueError(f"codes {code_low} and {code_high} do not rise with the input")
    slope = (code_high - code_low) / (inputs[1] - inputs[0])
    intercept = code_low - slope * inputs[0]
    lsb = 1.0 / slope
    result = []
    for code in codes:
        centre = (code - intercept) / slope
        result += [centre - lsb, centre + lsb]
    return result


def line_codes(values):
    """The plain run's codes for -0.9 and 0.9 V; a code that was not read (-1) or is not whole fails."""
    codes = (values["line_code_0"], values["line_code_1"])
    for code in codes:
        if not (0 <= code <= 511 and code == int(code)):
            raise ValueError(f"line code read as {code:g}")
    return codes


def correct_decisions(decisions, expected=EXPECTED):
    """Number of decisions that match; an unread decision (not 0 or 1) fails."""
    if len(decisions) != len(expected):
        raise ValueError(f"{len(decisions)} decisions, expected {len(expected)}")
    for value in decisions:
        if value not in (0, 1):
            raise ValueError(f"decision {value} was not read")
    return sum(int(value == want) for value, want in zip(decisions, expected))


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def main():
    root, header, netlist, folder = corner()
    with open(DECK, encoding="ascii") as handle:
        deck = handle.read()

    # plain run for the line
    line_log = simulate("line", prepare(deck, root, header, netlist, {"forced": 0, "tstop": "1233.75n"}), folder)
    line = readings(line_log)
    code_low, code_high = line_codes(line)
    inputs = levels(code_low, code_high)

    # forced run at the six levels
    parameters = {"forced": 1, "tstop": "3233.75n"}
    parameters.update({f"level{index}": f"{value:.6f}" for index, value in enumerate(inputs)})
    forced_log = simulate("forced", prepare(deck, root, header, netlist, parameters), folder)
    forced = readings(forced_log)
    decisions = [forced[f"decision_{index}"] for index in range(len(EXPECTED))]
    offsets = [forced[f"cm_offset_{index}"] for index in range(len(EXPECTED))]
    residues = [forced[f"residue_{index}"] for index in range(len(EXPECTED))]
    plates = [forced[f"top_diff_{index}"] for index in range(len(EXPECTED))]

    print(f"line_code_m090 = {code_low:g}")
    print(f"line_code_p090 = {code_high:g}")
    for index, value in enumerate(inputs):
        print(f"level_{index}_mv = {1000 * value:.3f}")
    for index in range(len(EXPECTED)):
        print(f"forced_bench: decision {index} at {1000 * inputs[index]:.3f} mV: answered {decisions[index]:g},"
              f" top plates {plates[index]:+.3f} mV, integrator {residues[index]:+.4f} mV,"
              f" common-mode offset {offsets[index]:+.3f} mV")
    print(f"forced_bench: the integrator starts conversion 1 at {forced['disturbed_cm_offset_mv']:+.1f} mV"
          " common mode against the top plates")
    print(f"correct_decisions = {correct_decisions(decisions)}")
    print(f"forced_cm_offset_mv = {worst(offsets):.3f}")
    print(f"forced_residue_mv = {worst(residues):.4f}")
    iterations = transient_iterations(line_log) + transient_iterations(forced_log)
    seconds = transient_seconds(line_log) + transient_seconds(forced_log)
    print(f"tran_iterations = {iterations}")
    print(f"forced_bench: both transients took {seconds:.1f} s on this machine (information only)")
    return 0


if __name__ == "__main__":
    sys.exit(run("forced_bench", main))

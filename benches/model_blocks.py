"""Block runs of the whole core that give the real-number model its parameters.

Both decks instantiate hears_core alone, in the converter's instance order, so that the kit
draws the same mismatch as in the converter at the same seed. benches/model_blocks.sp measures
the DAC steps, the integrator's leak and the input-to-balance error; benches/model_threshold.sp
searches the comparator's threshold with the integrator loaded both ways, for g and the offset.
"""

import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import make_model_deck  # noqa: E402
import noise_bench  # noqa: E402
import noise_math  # noqa: E402
from command_bench import prepare, readings, simulate  # noqa: E402

BLOCKS_DECK = "benches/model_blocks.sp"
THRESHOLD_DECK = "benches/model_threshold.sp"
SEARCH_SOURCE = "benches/threshold_search.sv"
SEARCH_STEP = 62.5e-6
SIDES = ("p", "n")
MOVES = {"down": ("fall", "rise"), "up": ("rise", "fall")}


def finite(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


def step_pairs(values, lines=make_model_deck.WEIGHT_LINES):
    """Each control line's step on each top plate, the mean of its rise and its return."""
    steps = {}
    for index, line in enumerate(lines):
        for side in SIDES:
            names = [f"w{2 * index + offset:02d}_top_{side}" for offset in range(3)]
            before, raised, after = (finite(name, values[name]) for name in names)
            steps[(line, side)] = ((raised - before) + (raised - after)) / 2
    return steps


def weights(steps):
    """Model weights (positive volts) from the steps, checked for the sign each side must take."""
    result = {}
    for bit in make_model_deck.BITS:
        for line, (p_move, n_move) in MOVES.items():
            for side, move in zip(SIDES, (p_move, n_move)):
                step = steps[(f"{line}{bit}", side)]
                if (move == "rise") != (step > 0):
                    raise ValueError(f"{line}{bit} moved top_{side} by {step} V, expected a {move}")
                result[f"weight_{side}_{move}_{bit}"] = abs(step)
    for side in SIDES:
        step = steps[(f"residue_{side}", side)]
        if not step < 0:
            raise ValueError(f"residue_{side} moved top_{side} by {step} V, expected a fall")
        result[f"weight_{side}_residue"] = -step
    return result


def feedthrough(values, bits=(8, 7, 6), lines=make_model_deck.WEIGHT_LINES):
    """The part of each differential top-plate move that reaches the open integrator.

    A least-squares ratio over the rises and returns of the largest bits, whose steps stand far
    above the integrator's droop.
    """
    moves, follows = [], []
    for index, line in enumerate(lines):
        if line[-1].isdigit() and int(line[-1]) in bits:
            for offset in (0, 1):
                first, second = 2 * index + offset, 2 * index + offset + 1
                top = [values[f"w{probe:02d}_top_p"] - values[f"w{probe:02d}_top_n"] for probe in (first, second)]
                integrator = [values[f"w{probe:02d}_int_p"] - values[f"w{probe:02d}_int_n"] for probe in (first, second)]
                moves.append(finite("top-plate move", top[1] - top[0]))
                follows.append(finite("integrator move", integrator[1] - integrator[0]))
    if not moves:
        raise ValueError(f"no steps of bits {bits} were probed")
    square = sum(move * move for move in moves)
    if not square > 0:
        raise ValueError("the top plates did not move")
    return sum(move * follow for move, follow in zip(moves, follows)) / square


def dac_output(code, weight):
    """Differential top-plate move for eight DAC bits, with the residue units at rest."""
    total = 0.0
    for bit in make_model_deck.BITS:
        if (code >> (bit - 1)) & 1:
            total -= weight[f"weight_p_fall_{bit}"] + weight[f"weight_n_rise_{bit}"]
        else:
            total += weight[f"weight_p_rise_{bit}"] + weight[f"weight_n_fall_{bit}"]
    return total


def balance_errors(values, weight):
    """Input and error at each balance point: the top plates held against the weights' prediction."""
    points = []
    for index in range(len(make_model_deck.BALANCE_INPUTS)):
        volts = finite(f"b{index}_input", values[f"b{index}_input"])
        top = values[f"b{index}_top_p"] - values[f"b{index}_top_n"]
        code = make_model_deck.balance_code(volts)
        points.append((volts, finite(f"b{index} error", top - (volts + dac_output(code, weight)))))
    inputs = [volts for volts, _ in points]
    if inputs != sorted(inputs) or len(set(inputs)) != len(inputs):
        raise ValueError(f"balance inputs {inputs} do not rise")
    return points


def leak(values):
    """alpha from one share: the integrator's voltage after, against both voltages before."""
    top = values["share_before_top_p"] - values["share_before_top_n"]
    integrator = values["share_before_int_p"] - values["share_before_int_n"]
    after = values["share_after_int_p"] - values["share_after_int_n"]
    if abs(integrator - top) < 0.01:
        raise ValueError(f"integrator {integrator} V and top plates {top} V too close for a share")
    alpha = (after - top) / (integrator - top)
    if not 0 < alpha < 1:
        raise ValueError(f"alpha {alpha} from a share")
    return alpha


def search_probes(values):
    """The probe times of the two threshold searches, which must both be printed and in order."""
    times = []
    for index in (1, 2):
        name = f"search_probe_{index}"
        if name not in values:
            raise ValueError(f"the threshold search printed no {name}")
        times.append(finite(name, values[name]))
    if not 0 < times[0] < times[1]:
        raise ValueError(f"probe marks at {times[0]} and {times[1]} s are not two in order")
    return times


def comparator_line(values, step=SEARCH_STEP):
    """g and the offset from the two threshold searches.

    Each search ends on the highest level that still decides low, so its threshold lies half a
    step above the top plates it held.
    """
    search_probes(values)
    thresholds, integrators = [], []
    for index in (1, 2):
        thresholds.append(finite(f"search_top_{index}", values[f"search_top_{index}"]) + step / 2)
        integrators.append(finite(f"search_integrator_{index}", values[f"search_integrator_{index}"]))
    if abs(integrators[0] - integrators[1]) < 0.005:
        raise ValueError(f"integrator loads {integrators} too close for a gain")
    gain = (thresholds[1] - thresholds[0]) / (integrators[0] - integrators[1])
    if not gain > 0:
        raise ValueError(f"gain {gain} from the threshold searches")
    offset = -(thresholds[0] + gain * integrators[0])
    return gain, offset


def noise_terms(top, integrator, decision, temperature):
    """rms of each noise source in the model, for one sample, share or decision."""
    return {
        "noise_sample": noise_math.sampling_noise(top, temperature, 1),
        "noise_share": noise_math.integrator_noise(top, integrator, 1.0, temperature, 1),
        "noise_comparator": decision,
    }


def compile_search(folder):
    target = os.path.join(folder, "threshold_search.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", target, SEARCH_SOURCE],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed on {SEARCH_SOURCE}: {result.stderr.strip()}")


def measure(root, header, netlist, folder, reference, temperature=None):
    """Every model parameter from the block runs; noise only when a temperature is given."""
    with open(BLOCKS_DECK, encoding="ascii") as handle:
        blocks = readings(simulate("blocks", prepare(handle.read(), root, header, netlist, {}), folder))
    compile_search(folder)
    with open(THRESHOLD_DECK, encoding="ascii") as handle:
        search = readings(simulate("threshold", prepare(handle.read(), root, header, netlist, {}), folder))

    parameters = {"reference": reference}
    weight = weights(step_pairs(blocks))
    parameters.update(weight)
    for index, (volts, error) in enumerate(balance_errors(blocks, weight), start=1):
        parameters[f"balance_input_{index}"] = volts
        parameters[f"balance_error_{index}"] = error
    parameters["alpha"] = leak(blocks)
    parameters["feedthrough"] = feedthrough(blocks)
    first, second = search_probes(search)
    print(f"model blocks: threshold probes at {first * 1e9:.3f} and {second * 1e9:.3f} ns", flush=True)
    parameters["gain"], parameters["offset"] = comparator_line(search)
    if temperature is not None:
        held = noise_bench.measure(root, header, netlist, folder)
        parameters.update(noise_terms(held["top"], held["integrator"], held["decision"], temperature))
    return parameters, finite("unit_ff", blocks["unit_ff"])


def write(parameters, path):
    """The parameter file that the model reads, one 'name = value' a line."""
    with open(path, "w", encoding="ascii") as handle:
        handle.write("# HEARS model parameters from the block runs\n")
        for name, value in parameters.items():
            handle.write(f"{name} = {value:.9g}\n")

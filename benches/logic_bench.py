#!/usr/bin/env python3
"""Controller logic bench: hears_control around the core model in Icarus, with its reset test."""

import os
import re
import shutil
import subprocess
import sys

from command_bench import run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/hears_control.sv", "model/hears_core_model.sv", "benches/logic_bench.sv")
PARAMETERS = "benches/logic_parameters.txt"
FIGURES = ("failures", "unknown_outputs")
SUMMARY = re.compile(r"^\s*(failures|unknown_outputs)\s*=(.*)$")


def summary(text):
    """The bench's two counts; a missing, repeated or garbled count fails."""
    values = {}
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in values:
            raise ValueError(f"{name} is printed twice")
        if not re.fullmatch(r"[0-9]+", value):
            raise ValueError(f"{name} = {value!r} is not a count")
        values[name] = int(value)
    for name in FIGURES:
        if name not in values:
            raise ValueError(f"the run printed no {name} line")
    return values


def execute(command, folder, log):
    """Run one tool, keep its output in folder/log, and fail on a non-zero exit."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, log), "w", encoding="utf-8") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    os.makedirs(folder, exist_ok=True)

    # compile
    program = os.path.join(folder, "logic_bench.vvp")
    print("logic bench: compiling the controller, the core model and the bench", flush=True)
    compiled = execute(["iverilog", "-g2012", "-Wall", "-o", program]
                       + [os.path.join(ROOT, source) for source in SOURCES], folder, "compile.log")
    if compiled.stderr.strip():
        sys.stderr.write(compiled.stderr)

    # run with the ideal core
    print("logic bench: running", flush=True)
    result = execute(["vvp", "-n", program, f"+params={os.path.join(ROOT, PARAMETERS)}", "+noise=0"],
                     folder, "logic_bench.log")
    values = summary(result.stdout)
    for line in result.stdout.splitlines():
        if line.startswith("FAIL") or line.startswith("logic bench:"):
            print(line)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(run("logic_bench", main))

#!/usr/bin/env python3
"""Run cost of a testbench from ngspice's own counters."""

import os
import re
import sys

ITERATIONS = re.compile(r"^Transient iterations = (\d+)\s*$", re.MULTILINE)
SECONDS = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)\s*$", re.MULTILINE)


def transient_iterations(text):
    """The one transient iteration count that `rusage traniter` printed in a run log."""
    counts = ITERATIONS.findall(text)
    if len(counts) != 1:
        raise ValueError(f"{len(counts)} transient iteration counts in the log, expected 1")
    return int(counts[0])


def transient_seconds(text):
    """The transient analysis time that `rusage trantime` printed, for information."""
    times = SECONDS.findall(text)
    if len(times) != 1:
        raise ValueError(f"{len(times)} transient analysis times in the log, expected 1")
    return float(times[0])


def main():
    path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    print(f"run_cost: reading {path}")
    with open(path, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    iterations = transient_iterations(text)
    seconds = transient_seconds(text)
    print(f"tran_iterations = {iterations}")
    print(f"run_cost: transient analysis took {seconds:.1f} s on this machine (information only)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, ValueError) as error:
        print(f"run_cost: {error}", file=sys.stderr)
        sys.exit(1)

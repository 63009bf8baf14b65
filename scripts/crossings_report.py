#!/usr/bin/env python3
"""Crossed-corner report."""

import argparse
import csv
import datetime
import os
import re
import sys
import textwrap
import tomllib

NUMBER = r"[-+]?(?:\d+\.?\d*(?:[eE][-+]?\d+)?|nan|inf)"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", re.IGNORECASE)
CONDITION = re.compile(r"_([A-Za-z]\w*?)_([-+]?[\d.]+(?:[eE][-+]?\d+)?)")
LOGS = ("run.log", "post.log", "command.log")
TAIL_LINES = 12

# figures without a row that are still worth a column
EXTRA_FIGURES = {"plain": ["code_m090", "code_m045", "code_000", "code_p045", "code_p090"]}


def load(path, seen=None):
    seen = seen if seen is not None else []
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        load(name, seen)
    seen.append(data)
    return seen


def figures_of(bench, rows):
    """The figures that the rows read from one bench, in the order the rows name them."""
    names = []
    for row in rows:
        figure_bench, _, figure = row["figure"].partition(".")
        if figure_bench == bench and figure not in names:
            names.append(figure)
    return names


def read_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def tail(log):
    lines = log.rstrip().splitlines()
    errors = [line for line in lines[:-TAIL_LINES] if "error" in line.lower()]
    return errors + lines[-TAIL_LINES:]


def table(header, rows):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out + [""]


def runs_of(folder, corner):
    """Folders of one corner, each with the where that values.csv gives it."""
    if not os.path.isdir(folder):
        return []
    found = []
    for name in sorted(os.listdir(folder)):
        rest = name[len(corner):] if name.startswith(corner) else None
        if rest is not None and CONDITION.sub("", rest) == "":
            conditions = CONDITION.findall(rest)
            where = " ".join([corner] + [f"{key}={value}" for key, value in conditions])
            label = ", ".join([corner] + [f"{key} {value}" for key, value in conditions])
            found.append((os.path.join(folder, name), where, label))
    return found


def read_run(path, where, rows_of_bench, figures_wanted, taken):
    """Return (cells, state, log lines or None, whether the run failed to give its figures)."""
    logs = []
    for name in LOGS:
        if os.path.exists(os.path.join(path, name)):
            with open(os.path.join(path, name), errors="replace") as handle:
                logs.append(handle.read())
    log = "\n".join(logs) if logs else None
    if log is None:
        return ["none" for _ in figures_wanted], "failed: no log", ["(the run folder holds no log)"], True

    printed = read_figures(log)
    cells = [", ".join(printed.get(name, ["none"])) for name in figures_wanted]
    missing = [name for name in figures_wanted if name not in printed]
    if not printed:
        return cells, "failed: printed no figure", tail(log), True
    if missing:
        return cells, "failed: printed no " + ", ".join(missing), tail(log), True
    dropped = [row for row in rows_of_bench if (row, where) not in taken]
    if dropped:
        return cells, "failed: signoff took no value for " + ", ".join(dropped), tail(log), True
    return cells, "ran", None, False


def signoff_table(path):
    """signoff's own table of the rows, worst over the crossings, as list-table rows."""
    if not os.path.exists(path):
        return None
    rows = []
    with open(path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) < 2 or set(cells[0]) <= set("-: "):
                continue
            rows.append(cells)
    return rows


def main():
    parser = argparse.ArgumentParser(description="Write doc/crossings.rst from the crossed-corner runs.")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--runs", default="build/crossings")
    parser.add_argument("--out", default="doc/crossings.rst")
    options = parser.parse_args()

    # read corners, rows and cells
    files = load(options.config)
    crossings = files[-1].get("corner", [])
    rows = [row for data in files for row in data.get("spec", [])]
    cells = [cell for data in files for cell in data.get("cell", [])]
    drawn = [cell["name"] for cell in cells if "layout" in cell or "extracted" in cell]

    # read what signoff kept
    spec = os.path.join(options.runs, "spec")
    taken = set()
    values = os.path.join(spec, "values.csv")
    if os.path.exists(values):
        with open(values, newline="") as handle:
            taken = {(entry["row"], entry["where"]) for entry in csv.DictReader(handle)}
    else:
        print(f"crossings: {values} is missing, so no run counts as taken")

    # name the run
    recorded = os.path.join(options.runs, "commit")
    if os.path.exists(recorded):
        with open(recorded) as handle:
            commit = handle.read().strip() or "unknown"
    else:
        commit = "unknown (the runs recorded none)"
    stamp = os.path.getmtime(spec) if os.path.isdir(spec) else None
    date = datetime.date.fromtimestamp(stamp).isoformat() if stamp else "never (no runs were found)"
    source = "schematics with estimated wire loads" if not drawn else \
        f"extracted layouts of {', '.join(drawn)} and the schematics of the other cells"

    # describe the crossings
    text = [
        f".. Generated by scripts/crossings_report.py from {options.runs}; rerun make crossings to refresh it.",
        "",
        "Crossed corners",
        "===============",
        "",
        "The sign-off corners pair slow transistors with the low supply and -40 C, and fast ones with the",
        "high supply and 85 C. The crossings below cover the rest of the specification's ranges of 1.08 to",
        "1.32 V and -40 to 85 C: each extreme process at the other supply, the skewed processes at the low",
        "supply, and the passives set against the transistors. They run outside CI, on each block's",
        "shortest testbench and on the forced and shaping testbenches of the whole converter, and gate",
        "nothing. The converter holds no HBT, so that column only follows the transistors.",
        "",
    ]
    text += table(["Crossing", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors", "HBT"],
                  [[corner["name"], corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typ"),
                    corner.get("cap", "typ"), corner.get("hbt", "typ")] for corner in crossings])
    text += [
        "Rerunning",
        "---------",
        "",
        "You rerun every crossing and rewrite this page with ``make crossings``. The testbenches are listed",
        "in ``CROSSING_BENCHES`` in the Makefile, and you can narrow them on the command line, for example",
        "``make crossings CROSSING_BENCHES=comparator``. The runs and their logs are kept in",
        f"``{spec}/BENCH/CROSSING``.",
        "",
        "Where a row sets its own conditions, such as a temperature, those replace the crossing's and the",
        "table names them. The tables list what each run printed. A run that crashed, printed no figure or",
        "was voided by signoff is marked failed, with the end of its log. Whether a figure meets its row is",
        "signoff's verdict, given at the end, over all the crossings at once.",
        "",
        "This run",
        "--------",
        "",
        "",
    ]
    summary = len(text) - 1

    # tabulate each bench
    failures, total = 0, 0
    for bench in options.benches:
        print(f"crossings: reading {bench}")
        row_names = [row["name"] for row in rows
                     if row["figure"].partition(".")[0] == bench and "samples" not in row]
        wanted = EXTRA_FIGURES.get(bench, []) + figures_of(bench, rows)

        text += [bench.capitalize(), "-" * len(bench), ""]
        results, logs = [], []
        for corner in crossings:
            found = runs_of(os.path.join(spec, bench), corner["name"])
            if not found:
                results.append([corner["name"]] + ["none" for _ in wanted] + ["failed: no run"])
                failures += 1
                total += 1
                continue
            for path, where, label in found:
                cells_text, state, log_tail, bad = read_run(path, where, row_names, wanted, taken)
                results.append([label] + cells_text + [state])
                failures += bad
                total += 1
                if log_tail:
                    logs += [f"The last lines of ``{path}``, {state}::", ""]
                    logs += [f"    {line}" for line in log_tail] + [""]
                print(f"crossings: {bench} {label}: {state}")
        text += table(["Crossing"] + [f"``{name}``" for name in wanted] + ["Run"], results)
        text += logs

    # quote signoff's verdict
    verdict = signoff_table(os.path.join(spec, "table.md"))
    text += ["Verdict", "-------", ""]
    if verdict:
        text += ["signoff's own table of the rows over every crossing, as ``signoff sim`` wrote it:", ""]
        text += table(verdict[0], verdict[1:])
    else:
        text += ["signoff wrote no table, so no row was judged.", ""]
        failures += 1

    paragraph = (f"The runs are from {date}, at commit {commit}, and every figure comes from the {source}. "
                 f"Of {total} runs, {total - failures} gave their figures.")
    text[summary:summary] = textwrap.wrap(paragraph, 100)

    # write the page
    os.makedirs(os.path.dirname(options.out), exist_ok=True)
    with open(options.out, "w") as handle:
        handle.write("\n".join(text).rstrip() + "\n")
    print(f"crossings: wrote {options.out}, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

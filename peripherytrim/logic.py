"""Icarus testbenches of the trim search: the cases against the reference search, and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "trim_search_pkg.sv", ROOT / "rtl" / "trim_search.sv"]
BENCHES = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases" / "trim_search.cases"
TIMEOUT_S = 300

# the testbench runs every listed case once in each kind, named KIND/NAME, and the plain kind by its own name
KINDS = ("", "chain", "pulse", "stale_reset", "early_start")

CASE_LINE = re.compile(r"^case (\S+): (pass|miss), (.+)$")
UNKNOWN_LINE = re.compile(r"^unknown output .+$")
FIGURE_LINE = re.compile(r"^(\w+) = (\d+)$")


class LogicError(Exception):
    pass


def listed_cases(path):
    """Lines of the case file that are neither blank nor comments."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LogicError(f"cannot read the case file: {error}") from error
    return sum(1 for line in lines if line.strip() and not line.lstrip().startswith("#"))


def figures_of(text, names, other):
    """The named figures and the lines matching other; any further line is an error."""
    figures = {}
    matched = []
    for number, line in enumerate(text.splitlines(), start=1):
        figure = FIGURE_LINE.match(line)
        if figure and figure.group(1) in names:
            if figure.group(1) in figures:
                raise LogicError(f"line {number}: {figure.group(1)} printed twice")
            figures[figure.group(1)] = int(figure.group(2))
        elif other.match(line):
            matched.append(line)
        else:
            raise LogicError(f"line {number} does not parse: {line!r}")
    for name in names:
        if name not in figures:
            raise LogicError(f"no {name} line")
    return figures, matched


def kind_of(line):
    name = CASE_LINE.match(line).group(1)
    return name.split("/", 1)[0] if "/" in name else ""


def search_figures(text, listed, kinds=("",)):
    """failures and cases of the search testbench, and its miss lines, checked against each other."""
    figures, lines = figures_of(text, ("failures", "cases"), CASE_LINE)
    misses = [line for line in lines if CASE_LINE.match(line).group(2) == "miss"]
    if figures["cases"] != len(lines):
        raise LogicError(f"cases = {figures['cases']} with {len(lines)} case lines")
    if figures["failures"] != len(misses):
        raise LogicError(f"failures = {figures['failures']} with {len(misses)} missed cases")
    unknown = sorted({kind_of(line) for line in lines} - set(kinds))
    if unknown:
        raise LogicError(f"cases of an unknown kind: {', '.join(unknown)}")
    for kind in kinds:
        ran = sum(1 for line in lines if kind_of(line) == kind)
        if ran != listed:
            raise LogicError(f"the testbench ran {ran} {kind or 'plain'} cases of the {listed} listed")
    return figures, misses


def reset_figures(text):
    figures, lines = figures_of(text, ("unknown_outputs",), UNKNOWN_LINE)
    if figures["unknown_outputs"] != len(lines):
        raise LogicError(f"unknown_outputs = {figures['unknown_outputs']} with {len(lines)} lines naming one")
    return figures, lines


def simulate(folder, top, plusargs=()):
    """Compiles one testbench with the RTL and runs it; returns what it printed."""
    binary = folder / f"{top}.vvp"
    binary.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    command += [str(path) for path in SOURCES + [BENCHES / f"{top}.sv"]]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
        (folder / f"{top}_compile.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            raise LogicError(f"iverilog failed on {top}, see {folder / (top + '_compile.log')}")
        run = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True,
                             timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{top} took longer than {TIMEOUT_S} s") from error
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp exited with {run.returncode} on {top}, see {folder / (top + '.log')}")
    if run.stderr.strip():
        raise LogicError(f"vvp wrote to stderr on {top}: {run.stderr.strip().splitlines()[0]}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", type=Path, default=CASES)
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
        folder.mkdir(parents=True, exist_ok=True)
        cases = arguments.cases.resolve()
        listed = listed_cases(cases)
        search, misses = search_figures(simulate(folder, "trim_search_tb", [f"+cases={cases}"]), listed,
                                        KINDS)
        reset, unknowns = reset_figures(simulate(folder, "reset_tb"))
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for line in misses + unknowns:
        print(line)
    print(f"failures = {search['failures']}")
    print(f"cases = {search['cases']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

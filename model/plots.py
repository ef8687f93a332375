"""Datasheet curves from a sign-off run: split and access against code, fail probability, butterfly."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from peripherytrim import snm  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
CODES = range(15, -1, -1)
# the read condition with the least margin of the typical runs: 1.08 V and 100 C
SNM_RUN = "tt_temp_100_vdd_1.08"


class PlotError(Exception):
    pass


def figures(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    values = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log.read_text(errors="replace")):
        values[name] = float(value)
    return values


def model_runs(spec):
    runs = {}
    for corner in CORNERS:
        runs[corner] = figures(spec / "model" / corner)
        missing = [code for code in CODES if f"split_code{code}_mv" not in runs[corner]]
        if missing:
            raise PlotError(f"the model run at {corner} has no split at codes {missing}")
    return runs


def split_and_access(runs, path):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.5, 3.0), dpi=100)
    for corner, values in runs.items():
        left.plot(list(CODES), [values[f"split_code{code}_mv"] for code in CODES], marker=".", label=corner)
        right.plot(list(CODES), [values[f"access_code{code}_ns"] for code in CODES], marker=".", label=corner)
        right.plot([values["production_code"]], [values["transistor_access_ns"]], "kx")
    left.axhline(100, color="grey", linewidth=0.8)
    left.set(xlabel="trim code", ylabel="split at SAE (mV)")
    right.set(xlabel="trim code", ylabel="access CLK to Q (ns)")
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def fail(runs, path):
    figure, axis = pyplot.subplots(figsize=(4.2, 3.0), dpi=100)
    for corner, values in runs.items():
        axis.plot(list(CODES), [values[f"fail_log10_code{code}"] for code in CODES], marker=".", label=corner)
    axis.axhline(-6, color="grey", linewidth=0.8)
    axis.set(xlabel="trim code", ylabel="log10 word read-fail probability", ylim=(-40, 0.5))
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def butterfly(spec, path):
    data = spec / "snm" / SNM_RUN / "butterfly.dat"
    try:
        sweep, forward, backward = snm.read_butterfly(data)
    except snm.ButterflyError as error:
        raise PlotError(str(error)) from error
    figure, axis = pyplot.subplots(figsize=(3.2, 3.2), dpi=100)
    axis.plot(sweep, forward, label="QB against Q")
    axis.plot(backward, sweep, label="Q against QB")
    axis.set(xlabel="Q (V)", ylabel="QB (V)", aspect="equal", title="tt, 1.08 V, 100 C", )
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the run's spec folder, e.g. build/signoff/peripherytrim/spec")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        runs = model_runs(arguments.spec)
        split_and_access(runs, arguments.output / "model_split_access.png")
        fail(runs, arguments.output / "model_fail.png")
        butterfly(arguments.spec, arguments.output / "butterfly.png")
    except (PlotError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

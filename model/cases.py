"""Trim-search cases for the logic testbench, from the model bench's search splits at each corner."""

import argparse
import math
import random
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from peripherytrim import stimulus, trim

SLOWEST = trim.SLOWEST
FASTEST = trim.FASTEST
CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEFAULT_RUNS = [f"build/sim_model_{corner}/spec/model/{corner}" for corner in CORNERS]
NOISE_SEEDS = (1, 2, 3, 4, 5)
# the noisy part sits a quarter of a noise sigma below its split, so the draw decides the read
NOISE_PLACEMENT = 0.25
RESET_CYCLES = (23, 41)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class CasesError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    corner: str
    folder: Path
    splits: dict
    noise: float
    offset: float


@dataclass(frozen=True)
class Case:
    name: str
    answers: str
    hold: int = 1
    stale: int = 0
    reset: int = -1


def read_run(folder):
    """Search splits per code, noise and mean offset in mV, from the model bench's command.log."""
    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file():
        raise CasesError(f"{folder} holds no command.log")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in figures:
            raise CasesError(f"{log} prints {name} twice")
        figures[name] = text

    def figure(name):
        if name not in figures:
            raise CasesError(f"{log} prints no {name}")
        try:
            value = float(figures[name])
        except ValueError as error:
            raise CasesError(f"{log}: {name} = {figures[name]} does not parse") from error
        if not math.isfinite(value):
            raise CasesError(f"{log}: {name} is not finite")
        return value

    splits = {code: figure(f"search_split_code{code}_mv") for code in range(FASTEST, SLOWEST + 1)}
    for code in range(FASTEST + 1, SLOWEST + 1):
        if not splits[code] > splits[code - 1]:
            raise CasesError(f"{log}: the split at code {code} is not above the split at code {code - 1}")
    noise = figure("noise_estimate_mv")
    if not noise > 0:
        raise CasesError(f"{log}: the noise estimate is not positive")
    return Run(folder.name, folder, splits, noise, figure("offset_mean_mv"))


def pattern(splits, offset, draws=None):
    """p or f for every code from 15 down: a read passes while its split exceeds the offset."""
    answers = ""
    for code in range(SLOWEST, FASTEST - 1, -1):
        noise = draws[code] if draws else 0.0
        answers += "p" if splits[code] > abs(offset + noise) else "f"
    return answers


def first_fail(answers):
    """The first failing code in the order of the search, or None."""
    index = answers.find("f")
    return None if index < 0 else SLOWEST - index


def failing_at(splits, code):
    """An offset halfway through the band that makes code the first to fail."""
    if code == SLOWEST:
        return splits[SLOWEST] + (splits[SLOWEST] - splits[SLOWEST - 1]) / 2
    return (splits[code] + splits[code + 1]) / 2


def expected(answers, guard):
    """Last passing code, code on done, done and reject from the reference search."""
    passes = {SLOWEST - index: answer == "p" for index, answer in enumerate(answers)}
    last, production, reject = trim.search(passes, guard)
    return (-1 if last is None else last), (SLOWEST if reject else production), 1, int(reject)


def offset_name(corner, offset):
    return f"{corner}_offset_{offset:.1f}mv"


def model_cases(run, guard):
    targets = {SLOWEST, SLOWEST - 1, SLOWEST - guard, SLOWEST - guard - 1, FASTEST}
    targets = sorted(targets & set(range(FASTEST, SLOWEST + 1)), reverse=True)
    offsets = [run.offset] + [failing_at(run.splits, code) for code in targets]
    return [Case(offset_name(run.corner, offset), pattern(run.splits, offset)) for offset in offsets]


def noise_case(run, guard, seed):
    """A part just inside the split at 15 minus the guard, each read with its own noise draw."""
    offset = run.splits[SLOWEST - guard] - NOISE_PLACEMENT * run.noise
    generator = random.Random(seed)
    draws = {code: generator.gauss(0.0, run.noise) for code in range(SLOWEST, FASTEST - 1, -1)}
    return Case(f"{run.corner}_noise_seed{seed}_{offset:.1f}mv", pattern(run.splits, offset, draws))


def recovering(answers, code):
    """The answers with one extra fail at code, so that the codes below pass again."""
    index = SLOWEST - code
    return answers[:index] + "f" + answers[index + 1:]


def tester_cases(cases):
    """Handshake variants on the first run's answers: held and stale result_valid, resets, recovery."""
    by_fail = {}
    for case in cases:
        by_fail.setdefault(first_fail(case.answers), case)
    for code in (None, SLOWEST - 1, FASTEST):
        if code not in by_fail:
            what = "never fails" if code is None else f"fails first at code {code}"
            raise CasesError(f"the first run gives no part that {what}")
    clean, late, early = by_fail[None], by_fail[FASTEST], by_fail[SLOWEST - 1]
    return [
        Case(f"hold2_{clean.name}", clean.answers, hold=2),
        Case(f"hold3_{late.name}", late.answers, hold=3),
        Case(f"stale_{clean.name}", clean.answers, stale=1),
        Case(f"stale_{early.name}", early.answers, stale=1),
        Case(f"reset{RESET_CYCLES[0]}_{clean.name}", clean.answers, reset=RESET_CYCLES[0]),
        Case(f"reset{RESET_CYCLES[1]}_{late.name}", late.answers, reset=RESET_CYCLES[1]),
        Case(f"fail3_{clean.name}", recovering(clean.answers, 3)),
        Case(f"fail12_{clean.name}", recovering(clean.answers, 12)),
    ]


def missing_kinds(cases, guard):
    kinds = {
        "a part that never fails": lambda case: "f" not in case.answers,
        "a fail at code 15": lambda case: first_fail(case.answers) == SLOWEST,
        "a fail at code 14": lambda case: first_fail(case.answers) == SLOWEST - 1,
        f"a fail at code {SLOWEST - guard}": lambda case: first_fail(case.answers) == SLOWEST - guard,
        "a fail at code 0": lambda case: first_fail(case.answers) == FASTEST,
        "a fail that recovers at a lower code": lambda case: "fp" in case.answers,
        "a reset in the middle of a search": lambda case: case.reset >= 0,
        "result_valid held for two cycles": lambda case: case.hold == 2,
        "a stale result_valid at start": lambda case: case.stale == 1,
    }
    return [kind for kind, test in kinds.items() if not any(test(case) for case in cases)]


def build(runs, guard):
    if not runs:
        raise CasesError("no run folder given")
    corners = [run.corner for run in runs]
    if len(set(corners)) != len(corners):
        raise CasesError(f"two run folders share a corner name: {' '.join(corners)}")
    cases = []
    for run in runs:
        cases += model_cases(run, guard)
    cases += tester_cases(model_cases(runs[0], guard))
    cases += [noise_case(run, guard, seed) for run, seed in zip(runs, NOISE_SEEDS)]
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise CasesError("two cases share a name")
    missing = missing_kinds(cases, guard)
    if missing:
        raise CasesError("the runs give no case with " + ", ".join(missing))
    return cases


def lines(cases, runs, guard, command):
    text = [f"# generated by {command}",
            "# rerun the generator rather than editing this file",
            f"# guard {guard} from rtl/trim_search_pkg.sv"]
    for run in runs:
        text.append(f"# {run.corner}: {run.folder}, offset mean {run.offset:.3f} mV, noise {run.noise:.3f} mV")
    text.append("# name, answers from code 15 to 0, result_valid cycles, stale result_valid, reset cycle,"
                " last passing, code, done, reject")
    for case in cases:
        last, code, done, reject = expected(case.answers, guard)
        text.append(f"{case.name} {case.answers} {case.hold} {case.stale} {case.reset} "
                    f"{last} {code} {done} {reject}")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("runs", nargs="*", help=f"model bench run folders (default: {' '.join(DEFAULT_RUNS)})")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 -m model.cases"] + (sys.argv[1:] if argv is None else list(argv)))
    try:
        guard = stimulus.guard()
        runs = [read_run(folder) for folder in (arguments.runs or DEFAULT_RUNS)]
        cases = build(runs, guard)
        text = lines(cases, runs, guard, command)
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        scratch = arguments.output.with_name(arguments.output.name + ".partial")
        scratch.write_text(text)
        scratch.replace(arguments.output)
    except (CasesError, trim.TrimError, ValueError, OSError) as error:
        print(f"cases: {error}", file=sys.stderr)
        return 1
    print(f"cases: {len(cases)} cases written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

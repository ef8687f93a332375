"""Setup and hold of the inputs at the CLK pin, found by moving one input's edge on the critical path."""

import argparse
import itertools
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from peripherytrim import readback, stimulus, trim

TARGET = stimulus.CP_ADDRESS
OTHER = stimulus.CP_NEIGHBOUR
PINS = ["CE", "WE"] + [f"A{bit}" for bit in range(5)] + [f"D{bit}" for bit in range(stimulus.BITS)]
EARLIEST_NS = -0.8
LATEST_NS = 0.8
# seven halvings of the 1.6 ns bracket leave 12.5 ps between the last pass and the last fail
STEPS = 7
STROBE_NS = stimulus.PERIOD_NS - stimulus.STROBE_BEFORE_EDGE_NS
RELTOL = "3e-4"
STEP_CAP_PS = 50


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Cycle:
    enable: int
    write: int
    address: int
    data: int


def write(address, data):
    return Cycle(1, 1, address, data)


def read(address, data):
    return Cycle(1, 0, address, data)


def idle(address, write_level, data):
    return Cycle(0, write_level, address, data)


@dataclass(frozen=True)
class Case:
    """One input's transition into cycle `into`, moved to a set offset from the clock edge of cycle `edge`."""
    name: str
    pin: str
    kind: str
    cycles: tuple
    edge: int
    into: int


def levels(cycles):
    """Pin levels a cycle; every data pin carries the cycle's data bit."""
    table = {pin: [] for pin in PINS}
    for cycle in cycles:
        table["CE"].append(cycle.enable)
        table["WE"].append(cycle.write)
        for bit in range(5):
            table[f"A{bit}"].append((cycle.address >> bit) & 1)
        for bit in range(stimulus.BITS):
            table[f"D{bit}"].append(cycle.data)
    return table


def expected_reads(cycles):
    """(cycle, bit) for every read, from the accesses that CE asserts."""
    memory = {}
    reads = []
    for number, cycle in enumerate(cycles):
        if not cycle.enable:
            continue
        if cycle.write:
            memory[cycle.address] = cycle.data
        elif cycle.address not in memory:
            raise SweepError(f"cycle {number} reads address {cycle.address} before any write")
        else:
            reads.append((number, memory[cycle.address]))
    return reads


def direction(case):
    values = levels(case.cycles)[case.pin]
    return "rise" if values[case.into] > values[case.into - 1] else "fall"


def data_cases(pin):
    cases = []
    for new in (0, 1):
        old = 1 - new
        start = [idle(TARGET, 0, old), write(TARGET, old), read(TARGET, old)]
        cases.append(Case(f"{pin}_setup", pin, "setup", tuple(start + [write(TARGET, new), read(TARGET, new)]), 3, 3))
        cases.append(Case(f"{pin}_hold", pin, "hold", tuple(start + [write(TARGET, new), read(TARGET, old)]), 3, 4))
    return cases


def address_cases(bit):
    """A write of 0 over a stored 1 at one of two addresses that differ in this bit; both are read back."""
    pin = f"A{bit}"
    low = TARGET & ~(1 << bit)
    high = low | (1 << bit)
    cases = []
    for before, after in ((low, high), (high, low)):
        setup = [idle(after, 0, 1), write(after, 1), write(before, 1), read(before, 1),
                 write(after, 0), read(after, 0), read(before, 0)]
        cases.append(Case(f"{pin}_setup", pin, "setup", tuple(setup), 4, 4))
        hold = [idle(after, 0, 1), write(after, 1), write(before, 1), read(before, 1),
                write(before, 0), read(after, 0), read(before, 0)]
        cases.append(Case(f"{pin}_hold", pin, "hold", tuple(hold), 4, 5))
    return cases


def enable_cases():
    """An access that must start, and an idle cycle set up as a write that must not."""
    access = [idle(TARGET, 0, 1), write(TARGET, 1), read(TARGET, 1)]
    barred = [idle(OTHER, 0, 0), write(OTHER, 0), write(TARGET, 1), read(OTHER, 1), idle(TARGET, 1, 0),
              read(TARGET, 0)]
    return [
        Case("CE_setup", "CE", "setup", tuple(access + [idle(TARGET, 1, 0), write(TARGET, 0), read(TARGET, 0)]), 4, 4),
        Case("CE_hold", "CE", "hold", tuple(access + [write(TARGET, 0), idle(TARGET, 1, 0), read(TARGET, 0)]), 3, 4),
        Case("CE_setup", "CE", "setup", tuple(barred), 4, 4),
        Case("CE_hold", "CE", "hold", tuple(barred), 4, 5),
    ]


def write_enable_cases():
    """A write that must not be read, and a read, with new data on D, that must not write."""
    writing = (idle(TARGET, 0, 1), write(TARGET, 1), read(TARGET, 1), write(TARGET, 0), read(TARGET, 0))
    reading = [idle(OTHER, 0, 0), write(OTHER, 0), read(OTHER, 0), write(TARGET, 1), read(TARGET, 0)]
    return [
        Case("WE_setup", "WE", "setup", writing, 3, 3),
        Case("WE_hold", "WE", "hold", writing, 3, 4),
        Case("WE_setup", "WE", "setup", tuple(reading), 4, 4),
        Case("WE_hold", "WE", "hold", tuple(reading + [write(OTHER, 0)]), 4, 5),
    ]


def cases():
    """Every case of the sweep; the critical path holds the data path of bit 0 alone."""
    every = enable_cases() + write_enable_cases()
    for bit in range(5):
        every += address_cases(bit)
    every += data_cases("D0")
    return [Case(f"{case.name}_{direction(case)}", case.pin, case.kind, case.cycles, case.edge, case.into)
            for case in every]


def moved_pwl(values, into, time_ns, vdd="vdd"):
    """PWL points of a pin whose transition into cycle `into` starts at time_ns, the others as in the benches."""
    if values[into] == values[into - 1]:
        raise SweepError(f"the pin does not change into cycle {into}")
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            start = time_ns if cycle == into else stimulus.edge_ns(cycle) - stimulus.PERIOD_NS / 2
            points.append((start, values[cycle - 1]))
            points.append((start + stimulus.EDGE_NS, values[cycle]))
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise SweepError(f"the moved edge at {time_ns:.3f} ns overtakes another edge of the pin")
    return " ".join(f"{t:.4f}n {{{vdd}*{int(v)}}}" for t, v in points)


def stop_ns(case):
    last = max(number for number, _ in expected_reads(case.cycles))
    return stimulus.edge_ns(last) + STROBE_NS + 0.1


def deck(case, offset_ns, code, header, netlist):
    values = levels(case.cycles + (case.cycles[-1],))
    sources = {}
    for pin, pin_values in values.items():
        if pin == case.pin:
            sources[pin] = moved_pwl(pin_values, case.into, stimulus.edge_ns(case.edge) + offset_ns)
        else:
            sources[pin] = stimulus.pwl(pin_values)
    for bit, value in enumerate(stimulus.trim_bits(code)):
        sources[f"TRIM{bit}"] = stimulus.pwl([value])
    lines = [f"peripherytrim {case.name} at {offset_ns * 1e3:+.1f} ps", f".include {header}", f".include {netlist}",
             f".include {stimulus.ROOT / 'circuits' / 'critical_path.sp'}", "", stimulus.DRIVER]
    lines += stimulus.driven_lines(sources, len(case.cycles) + 1, subckt="critical_path")
    saved = ["v(clk)", "v(q0)", f"v({case.pin.lower()})"]
    lines += stimulus.transient_lines(saved, stop_ns(case), reltol=RELTOL, cap_ps=STEP_CAP_PS, digits=7)
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Outcome:
    passed: bool
    skew_ps: float


def judge(waves, case, offset_ns, vdd):
    """Whether every read returned its bit, and the pin's crossing after the clock's, both at VDD/2."""
    edge = stimulus.edge_ns(case.edge) * 1e-9
    clock = readback.rising_after(waves, "v(clk)", vdd / 2, edge - 0.2e-9, edge + 0.5e-9)
    if clock is None:
        raise SweepError(f"no clock edge at cycle {case.edge}")
    moved = edge + offset_ns * 1e-9
    pin = readback.crossing_after(waves, f"v({case.pin.lower()})", vdd / 2, moved - 0.2e-9, moved + 0.5e-9)
    if pin is None:
        raise SweepError(f"no edge of {case.pin} near {moved * 1e9:.3f} ns")
    passed = True
    for number, bit in expected_reads(case.cycles):
        strobe = stimulus.edge_ns(number) * 1e-9 + STROBE_NS * 1e-9
        if strobe > waves["time"][-1]:
            raise SweepError(f"the run ends before the read of cycle {number}")
        final = readback.value_at(waves, "v(q0)", strobe)
        passed = passed and (final > 0.8 * vdd if bit else final < 0.2 * vdd)
    return Outcome(passed, (pin - clock) * 1e12)


@dataclass(frozen=True)
class Boundary:
    figure_ps: float
    passing_ns: float
    failing_ns: float


def search(evaluate, kind, earliest=EARLIEST_NS, latest=LATEST_NS, steps=STEPS):
    """Bisection of the pin's offset; setup passes early and hold passes late.

    The figure is the setup or hold at the pins in the closest passing run."""
    if kind not in ("setup", "hold"):
        raise SweepError(f"unknown kind {kind}")
    low, high = earliest, latest
    passing = failing = None
    for _ in range(steps):
        middle = (low + high) / 2
        outcome = evaluate(middle)
        if outcome.passed:
            passing = (middle, outcome)
        else:
            failing = middle
        if outcome.passed == (kind == "setup"):
            low = middle
        else:
            high = middle
    if passing is None or failing is None:
        side = "failed" if passing is None else "passed"
        raise SweepError(f"every run {side} between {earliest} and {latest} ns, so the boundary is not bracketed")
    offset, outcome = passing
    figure = -outcome.skew_ps if kind == "setup" else outcome.skew_ps
    return Boundary(figure, offset, failing)


def worst(figures):
    """Largest setup and hold of each pin over its cases, keyed by pin and kind."""
    table = {}
    for case, boundary in figures:
        key = (case.pin, case.kind)
        table[key] = max(table.get(key, boundary.figure_ps), boundary.figure_ps)
    return table


def sweep_case(case, folder, code, header, netlist, vdd, log):
    folder.mkdir(parents=True, exist_ok=True)
    trim.write_spiceinit(folder)
    numbers = itertools.count()

    def evaluate(offset_ns):
        name = f"run{next(numbers)}"
        waves = trim.simulate(folder, name, deck(case, offset_ns, code, header, netlist))
        outcome = judge(waves, case, offset_ns, vdd)
        log.append(f"{case.name},{offset_ns * 1e3:.1f},{outcome.skew_ps:.1f},{int(outcome.passed)}")
        return outcome

    return search(evaluate, case.kind)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("SETUP_HOLD_JOBS", "1")),
                        help="cases simulated at a time, one ngspice run each")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(trim.environment("SIGNOFF_DIR"))
        header = Path(trim.environment("SIGNOFF_HEADER"))
        netlist = Path(trim.environment("SIGNOFF_NETLIST"))
        vdd = float(trim.environment("SIGNOFF_VDD"))
        code = stimulus.lowest_production_code()
        every = cases()
        log = []
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            futures = [pool.submit(sweep_case, case, folder / f"case{number}", code, header, netlist, vdd, log)
                       for number, case in enumerate(every)]
            figures = [(case, future.result()) for case, future in zip(every, futures)]
        (folder / "sweep.csv").write_text("case,offset_ps,skew_ps,passed\n" + "\n".join(sorted(log)) + "\n")
        for case, boundary in figures:
            print(f"{case.name.lower()}_ps = {boundary.figure_ps:.1f}")
        for (pin, kind), figure in worst(figures).items():
            print(f"{pin.lower()}_{kind}_ps = {figure:.1f}")
    except (SweepError, trim.TrimError, readback.WaveformError, KeyError, ValueError, OSError) as error:
        print(f"setup_hold: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

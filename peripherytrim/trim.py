"""Production trim search on the critical path, then reads at the production code."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from peripherytrim import readback, stimulus
from peripherytrim.stimulus import IDLE, Access

SEARCH_VDD = 1.20
SEARCH_TEMP = 27
SLOWEST = 15
FASTEST = 0
ADDRESS = stimulus.CP_ADDRESS
NEIGHBOUR = stimulus.CP_NEIGHBOUR
SAVED = ["v(clk)", "v(q0)", "v(xdut.wlen)", "v(xdut.sae)",
         "v(xdut.xslice0.sa_bl)", "v(xdut.xslice0.sa_blb)"]
# 3e-4 moved a split by 1.5 % and an access by 1.5 % against 3e-5, and takes 0.7 of the time of 1e-4
RELTOL = "3e-4"
STEP_CAP_PS = 50

ROOT = stimulus.ROOT


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Read:
    cycle: int
    code: int
    expected: int
    passed: bool
    access: float | None
    split: float
    residual: float


def code_block(code, pattern, last_read):
    """Both words written, then read with opposite data back to back."""
    block = [Access(True, True, ADDRESS, pattern, code), Access(True, True, NEIGHBOUR, pattern ^ 0xFF)]
    first, second = (ADDRESS, NEIGHBOUR) if last_read != pattern else (NEIGHBOUR, ADDRESS)
    block += [Access(True, False, first, 0), Access(True, False, second, 0)]
    words = {ADDRESS: pattern, NEIGHBOUR: pattern ^ 0xFF}
    return block, words[second]


def code_sequence(codes):
    """Blocks for the codes in order; the pattern flips every block so each write flips its cell."""
    sequence = [IDLE]
    pattern = 0xFF
    last_read = None
    for code in codes:
        block, last_read = code_block(code, pattern, last_read)
        sequence += block
        pattern ^= 0xFF
    return sequence


def search_sequence():
    return code_sequence(range(SLOWEST, FASTEST - 1, -1))


def corner_sequence(production):
    """Reads at the slowest and the fastest code of data written once, then the production block."""
    sequence = [IDLE, Access(True, True, ADDRESS, 0xFF, SLOWEST), Access(True, True, NEIGHBOUR, 0x00)]
    sequence += [Access(True, False, ADDRESS, 0), Access(True, False, NEIGHBOUR, 0)]
    sequence += [Access(True, False, ADDRESS, 0, FASTEST), Access(True, False, NEIGHBOUR, 0)]
    sequence += [Access(True, True, ADDRESS, 0x00, production), Access(True, True, NEIGHBOUR, 0xFF)]
    sequence += [Access(True, False, NEIGHBOUR, 0), Access(True, False, ADDRESS, 0)]
    return sequence


def cycle_codes(sequence, start):
    codes = []
    current = start
    for access in sequence:
        if access.code is not None:
            current = access.code
        codes.append(current)
    return codes


def search_header(text):
    """The corner's header with the supply and temperature of the production test."""
    temperature = re.compile(r"(?im)^\.temp[ \t]+\S+[ \t]*$")
    supply = re.compile(r"(?im)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$")
    if len(temperature.findall(text)) != 1 or len(supply.findall(text)) != 1:
        raise TrimError("the header must hold exactly one .temp line and one .param vdd line")
    text = temperature.sub(f".temp {SEARCH_TEMP}", text)
    return supply.sub(f".param vdd={SEARCH_VDD}", text)


def deck(title, sequence, header, netlist):
    stop_ns = stimulus.edge_ns(len(sequence) + 1) + 0.5
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {ROOT / 'circuits' / 'critical_path.sp'}", "", stimulus.DRIVER]
    lines += stimulus.stimulus_lines(sequence, SLOWEST, subckt="critical_path")
    lines += stimulus.transient_lines(SAVED, stop_ns, reltol=RELTOL, cap_ps=STEP_CAP_PS, digits=7)
    return "\n".join(lines) + "\n"


def signed_split(waves, sense, expected):
    # a 1 leaves BL high and pulls BLB down, so BL minus BLB is positive when the read is right
    differential = (readback.value_at(waves, "v(xdut.xslice0.sa_bl)", sense)
                    - readback.value_at(waves, "v(xdut.xslice0.sa_blb)", sense))
    return differential if expected & 1 else -differential


def judge(waves, sequence, vdd, start_code=SLOWEST):
    """One Read for every read of the sequence, bit 0 of the critical path's single slice."""
    codes = cycle_codes(sequence, start_code)
    results = []
    for cycle, _, expected in stimulus.expected_reads(sequence):
        edge = stimulus.edge_ns(cycle) * 1e-9
        strobe = edge + (stimulus.PERIOD_NS - stimulus.STROBE_BEFORE_EDGE_NS) * 1e-9
        if strobe > waves["time"][-1]:
            raise TrimError(f"the run ends before the read of cycle {cycle}")
        clock = readback.crossing_after(waves, "v(clk)", vdd / 2, edge - 0.2e-9, edge + 0.5e-9)
        if clock is None:
            raise TrimError(f"no clock edge at cycle {cycle}")
        before = readback.value_at(waves, "v(q0)", clock)
        final = readback.value_at(waves, "v(q0)", strobe)
        bit = expected & 1
        passed = final > 0.8 * vdd if bit else final < 0.2 * vdd
        access = None
        if (before > vdd / 2) != bool(bit):
            access_edge = readback.crossing_after(waves, "v(q0)", vdd / 2, clock, strobe)
            access = None if access_edge is None else access_edge - clock
        wordline = readback.crossing_after(waves, "v(xdut.wlen)", vdd / 2, clock, strobe)
        residual = math.nan
        if wordline is not None:
            residual = (readback.value_at(waves, "v(xdut.xslice0.sa_bl)", wordline)
                        - readback.value_at(waves, "v(xdut.xslice0.sa_blb)", wordline))
        sense = readback.rising_after(waves, "v(xdut.sae)", vdd / 2, clock, strobe)
        split = math.nan if sense is None else signed_split(waves, sense, expected)
        if sense is None or wordline is None:
            passed = False
        results.append(Read(cycle, codes[cycle], bit, passed, access, split, residual))
    return results


def period_failures(waves, sequence, vdd, start_code=SLOWEST):
    """Accesses that raised no WLEN in their own period, and reads at the slowest code whose Q is
    wrong at the next rising clock edge."""
    codes = cycle_codes(sequence, start_code)
    expected = {cycle: word for cycle, _, word in stimulus.expected_reads(sequence)}
    failures = 0
    for cycle, access in enumerate(sequence):
        if not access.enable:
            continue
        edge = stimulus.edge_ns(cycle) * 1e-9
        next_edge = stimulus.edge_ns(cycle + 1) * 1e-9
        if next_edge + 0.5e-9 > waves["time"][-1]:
            raise TrimError(f"the run ends before the clock edge after cycle {cycle}")
        clock = readback.crossing_after(waves, "v(clk)", vdd / 2, edge - 0.2e-9, edge + 0.5e-9)
        following = readback.crossing_after(waves, "v(clk)", vdd / 2, next_edge - 0.2e-9, next_edge + 0.5e-9)
        if clock is None or following is None:
            raise TrimError(f"no clock edge at cycle {cycle} or after it")
        if readback.crossing_after(waves, "v(xdut.wlen)", vdd / 2, clock, following) is None:
            failures += 1
            continue
        if cycle in expected and codes[cycle] == SLOWEST:
            final = readback.value_at(waves, "v(q0)", following)
            bit = expected[cycle] & 1
            if not (final > 0.8 * vdd if bit else final < 0.2 * vdd):
                failures += 1
    return failures


def passes_by_code(reads):
    passes = {}
    for read in reads:
        passes[read.code] = passes.get(read.code, True) and read.passed
    return passes


def search(passes, guard):
    """Steps down from the slowest code until a read fails; returns (last passing, production, reject)."""
    last_passing = None
    for code in range(SLOWEST, FASTEST - 1, -1):
        if code not in passes:
            raise TrimError(f"the search has no result at code {code}")
        if not passes[code]:
            break
        last_passing = code
    if last_passing is None:
        return None, None, True
    production = last_passing + guard
    return last_passing, production, production > SLOWEST


def smallest_split(reads):
    if not reads:
        raise TrimError("no read to take a split from")
    if any(math.isnan(read.split) for read in reads):
        raise TrimError(f"a read at code {reads[0].code} has no sense enable")
    return min(read.split for read in reads)


def blocks(reads, count):
    """The reads split into the blocks of code_sequence, two a block."""
    if len(reads) != 2 * count:
        raise TrimError(f"{len(reads)} reads for {count} blocks of two")
    return [reads[2 * number:2 * number + 2] for number in range(count)]


def production_figures(chosen):
    """Worse access and smaller split of the production-code reads, each with Q first opposite."""
    if sorted(read.expected for read in chosen) != [0, 1]:
        raise TrimError("the production code needs a read of a 0 and of a 1")
    for read in chosen:
        if not read.passed:
            raise TrimError(f"the read of a {read.expected} at the production code failed")
        if read.access is None:
            raise TrimError(f"the read of a {read.expected} at the production code left Q unchanged")
    return max(read.access for read in chosen), min(read.split for read in chosen)


def worst_residual(reads):
    residuals = [abs(read.residual) for read in reads]
    if any(math.isnan(residual) for residual in residuals):
        raise TrimError("a read has no wordline enable")
    return max(residuals)


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    (folder / "waves.txt").unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder)
    log = (folder / f"{name}.log").read_text(errors="replace")
    if run.returncode != 0 or re.search(r"(?im)^\s*error", log) or "timestep too small" in log:
        raise TrimError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    waves = folder / f"{name}.txt"
    (folder / "waves.txt").replace(waves)
    return readback.load_waves(waves)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        vdd = float(environment("SIGNOFF_VDD"))
        guard = stimulus.guard()
        write_spiceinit(folder)

        search_header_path = folder / "search_header.spice"
        search_header_path.write_text(search_header(header.read_text()))
        sequence = search_sequence()
        waves = simulate(folder, "search", deck("peripherytrim trim search at 1.20 V and 27 C",
                                                sequence, search_header_path, netlist))
        search_reads = judge(waves, sequence, SEARCH_VDD)
        last_passing, production, reject = search(passes_by_code(search_reads), guard)
        search_blocks = blocks(search_reads, SLOWEST - FASTEST + 1)
        for block in search_blocks:
            print(f"search_split_code{block[0].code}_mv = {1e3 * smallest_split(block):.2f}")
        print(f"last_passing_code = {-1 if last_passing is None else last_passing}")
        print(f"reject = {int(reject)}")
        if reject:
            print("trim: the part is rejected, so nothing is read at a production code", file=sys.stderr)
            print(f"residual_mv = {1e3 * worst_residual(search_reads):.2f}")
            return 0
        print(f"code = {production}")

        temperature = float(environment("SIGNOFF_TEMP"))
        by_code = {block[0].code: block for block in search_blocks}
        if vdd == SEARCH_VDD and temperature == SEARCH_TEMP and production != SLOWEST:
            # at the production test condition the search's own blocks are the corner's reads,
            # except the first block, whose first read starts from an unknown Q
            slowest, fastest, chosen = (by_code[code] for code in (SLOWEST, FASTEST, production))
            failures = period_failures(waves, sequence, vdd)
        else:
            sequence = corner_sequence(production)
            waves = simulate(folder, "corner", deck("peripherytrim reads at the production code",
                                                    sequence, header, netlist))
            slowest, fastest, chosen = blocks(judge(waves, sequence, vdd), 3)
            failures = period_failures(waves, sequence, vdd)
        access, split = production_figures(chosen)
        print(f"access_ns = {access * 1e9:.4f}")
        print(f"split_mv = {split * 1e3:.2f}")
        print(f"split_code0_mv = {1e3 * smallest_split(fastest):.2f}")
        print(f"split_code15_mv = {1e3 * smallest_split(slowest):.2f}")
        print(f"period_failures = {failures}")
        print(f"residual_mv = {1e3 * worst_residual(search_reads + slowest + fastest + chosen):.2f}")
    except (TrimError, readback.WaveformError, KeyError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

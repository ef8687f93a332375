"""Reads a macro bench's waveforms and judges what it read against what it wrote."""

import argparse
import os
import sys
from pathlib import Path

import numpy

from peripherytrim import stimulus


class WaveformError(Exception):
    pass


def load_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise WaveformError(f"{path} has no header")
        try:
            data = numpy.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path} does not parse: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path} has {data.shape} values for {len(header)} columns")
    if not numpy.all(numpy.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def value_at(waves, name, time):
    return float(numpy.interp(time, waves["time"], waves[name]))


def crossing_after(waves, name, level, start, stop):
    """First time in (start, stop) at which a waveform crosses level, or None."""
    time = waves["time"]
    signal = waves[name]
    window = (time >= start) & (time <= stop)
    indices = numpy.nonzero(window)[0]
    if len(indices) < 2:
        return None
    above = signal[indices] > level
    changes = numpy.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        return None
    first, second = indices[changes[0]], indices[changes[0] + 1]
    t0, t1 = time[first], time[second]
    v0, v1 = signal[first], signal[second]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def rising_after(waves, name, level, start, stop):
    """First time in (start, stop) at which a waveform rises through level, or None.

    SAE of a read stays high until the precharge starts, which at the slowest code comes after the
    next clock edge, so the sense point of a read is its first rising crossing."""
    while True:
        edge = crossing_after(waves, name, level, start, stop)
        if edge is None:
            return None
        later = numpy.searchsorted(waves["time"], edge, side="right")
        if later >= len(waves["time"]) or waves[name][later] > level:
            return edge
        start = waves["time"][later]


def read_word(waves, time, vdd):
    word = 0
    undecided = 0
    for bit in range(stimulus.BITS):
        level = value_at(waves, f"v(q{bit})", time)
        if level > 0.8 * vdd:
            word |= 1 << bit
        elif level > 0.2 * vdd:
            undecided += 1
    return word, undecided


def judge_reads(waves, sequence, vdd, table=None):
    """Errors, bits checked and the worst clock-to-Q of the reads that moved Q."""
    errors = 0
    bits = 0
    worst_access = 0.0
    for cycle, address, expected in stimulus.expected_reads(sequence):
        edge = stimulus.edge_ns(cycle) * 1e-9
        strobe = edge + (stimulus.PERIOD_NS - stimulus.STROBE_BEFORE_EDGE_NS) * 1e-9
        if strobe > waves["time"][-1]:
            raise WaveformError(f"the run ends before the read of cycle {cycle}")
        before, _ = read_word(waves, edge, vdd)
        word, undecided = read_word(waves, strobe, vdd)
        wrong = bin((word ^ expected) & 0xFF).count("1") + undecided
        errors += wrong
        if table is not None:
            table.append((cycle, address, expected, word, wrong))
        bits += stimulus.BITS
        clock = crossing_after(waves, "v(clk)", vdd / 2, edge - 0.2e-9, edge + 0.5e-9)
        if clock is None:
            raise WaveformError(f"no clock edge at cycle {cycle}")
        for bit in range(stimulus.BITS):
            if ((before ^ expected) >> bit) & 1:
                q = crossing_after(waves, f"v(q{bit})", vdd / 2, clock, strobe)
                if q is not None:
                    worst_access = max(worst_access, q - clock)
    return errors, bits, worst_access


def read_energy(waves, sequence, vdd):
    """Mean energy from VDD and VDDM over the clock periods of the reads."""
    time = waves["time"]
    current = -(waves["i(vvdd)"] + waves["i(vvddm)"])
    energies = []
    for cycle, _, _ in stimulus.expected_reads(sequence):
        start = stimulus.edge_ns(cycle) * 1e-9
        stop = start + stimulus.PERIOD_NS * 1e-9
        window = (time >= start) & (time <= stop)
        if numpy.count_nonzero(window) < 2:
            raise WaveformError(f"no samples in the read of cycle {cycle}")
        energies.append(numpy.trapezoid(current[window], time[window]) * vdd)
    if not energies:
        raise WaveformError("the sequence has no read")
    return float(numpy.mean(energies))


def energy_by_supply(waves, sequence, vdd, first=0):
    """Mean energy a read from each supply source, named by the source's current vector.

    Reads before the first-th are left out of the mean."""
    time = waves["time"]
    sources = [name for name in waves if name.startswith("i(")]
    if not sources:
        raise WaveformError("no supply current is saved")
    energies = {name[2:-1]: [] for name in sources}
    reads = stimulus.expected_reads(sequence)[first:]
    if not reads:
        raise WaveformError("the sequence has no read to measure")
    for cycle, _, _ in reads:
        start = stimulus.edge_ns(cycle) * 1e-9
        window = (time >= start) & (time <= start + stimulus.PERIOD_NS * 1e-9)
        if numpy.count_nonzero(window) < 2:
            raise WaveformError(f"no samples in the read of cycle {cycle}")
        for name in sources:
            energies[name[2:-1]].append(-numpy.trapezoid(waves[name][window], time[window]) * vdd)
    return {name: float(numpy.mean(values)) for name, values in energies.items()}


def wordline_disturb(waves, sequence):
    """Highest level of any wordline that is not the selected one, over every cycle."""
    time = waves["time"]
    worst = 0.0
    for cycle, access in enumerate(sequence):
        start = stimulus.edge_ns(cycle) * 1e-9
        stop = start + stimulus.PERIOD_NS * 1e-9
        window = (time >= start) & (time <= stop)
        for row in range(16):
            if access.enable and row == access.row:
                continue
            worst = max(worst, float(numpy.max(waves[f"v(xdut.wl{row})"][window])))
    return worst


def split_at_sense(waves, instance, vdd, start, stop):
    """Amplifier input differential, BL side minus BLB side, when SAE rises through VDD/2."""
    sense = rising_after(waves, f"v({instance}.sae)", vdd / 2, start, stop)
    if sense is None:
        raise WaveformError(f"{instance} never raises SAE between {start:.3e} and {stop:.3e} s")
    return (value_at(waves, f"v({instance}.xslice0.sa_bl)", sense)
            - value_at(waves, f"v({instance}.xslice0.sa_blb)", sense))


def stage_times(waves, vdd, clock, stop, address):
    """Stage delays of one read of the full array, and how far isolation leads sense enable."""
    def crossing(name, start):
        edge = crossing_after(waves, name, vdd / 2, start, stop)
        if edge is None:
            raise WaveformError(f"{name} does not cross VDD/2 in the read after {clock:.3e} s")
        return edge

    enable = crossing("v(xdut.wlen)", clock)
    wordline = crossing(f"v(xdut.wl{address >> 1})", enable)
    closed = crossing(f"v(xdut.wl{address >> 1})", wordline + 1e-12)
    sense = rising_after(waves, "v(xdut.sae)", vdd / 2, clock, stop)
    if sense is None:
        raise WaveformError(f"v(xdut.sae) does not rise in the read after {clock:.3e} s")
    output = crossing("v(q0)", clock)
    select = f"v(xdut.rsel{address & 1}_n)"
    # the selected mux gate falls to open the column, then rises to isolate it
    opened = crossing(select, clock)
    isolated = crossing(select, opened + 1e-12)
    if value_at(waves, select, opened - 1e-12) < vdd / 2 or value_at(waves, select, isolated + 1e-12) < vdd / 2:
        raise WaveformError(f"{select} does not fall and rise in the read after {clock:.3e} s")
    return {
        "clk_to_wlen_ps": enable - clock,
        "wlen_to_wl_ps": wordline - enable,
        "wl_to_sae_ps": sense - wordline,
        "sae_to_q_ps": output - sense,
        "sae_to_wordline_off_ps": closed - sense,
        "isolation_to_sae_ps": sense - isolated,
    }


def bitline_swing(waves, vdd, column, start, stop):
    """Deepest fall of either bitline of a column below the supply between start and stop."""
    window = (waves["time"] >= start) & (waves["time"] <= stop)
    if numpy.count_nonzero(window) < 2:
        raise WaveformError(f"no samples between {start:.3e} and {stop:.3e} s")
    low = min(float(numpy.min(waves[f"v(xdut.{side}{column})"][window])) for side in ("bl", "blb"))
    return vdd - low


def worst_stages(stages):
    """Slowest of each stage, and the smallest lead of isolation over sense enable."""
    if not stages:
        raise WaveformError("no read to take stage times from")
    worst = {name: max(stage[name] for stage in stages) for name in stages[0]}
    worst["isolation_to_sae_ps"] = min(stage["isolation_to_sae_ps"] for stage in stages)
    return worst


def compare_paths(waves, vdd):
    """Access and split of the critical path against the full array, worst of the reads."""
    sequence = stimulus.cp_sequence()
    access_error = 0.0
    split_error = 0.0
    figures = []
    stages = []
    reads = stimulus.expected_reads(sequence)
    for cycle, address, expected in reads[1:]:
        edge = stimulus.edge_ns(cycle) * 1e-9
        stop = edge + (stimulus.PERIOD_NS - stimulus.STROBE_BEFORE_EDGE_NS) * 1e-9
        clock = crossing_after(waves, "v(clk)", vdd / 2, edge - 0.2e-9, edge + 0.5e-9)
        if clock is None:
            raise WaveformError(f"no clock edge at cycle {cycle}")
        accesses = []
        splits = []
        for output, instance in (("v(q0)", "xdut"), ("v(qc0)", "xcp")):
            final = value_at(waves, output, stop)
            if (final > vdd / 2) != bool(expected & 1):
                raise WaveformError(f"{instance} read the wrong value at cycle {cycle}")
            q = crossing_after(waves, output, vdd / 2, clock, stop)
            if q is None:
                raise WaveformError(f"{instance} left Q unchanged at cycle {cycle}")
            accesses.append(q - clock)
            splits.append(split_at_sense(waves, instance, vdd, clock, stop))
        full_access, cp_access = accesses
        stage = stage_times(waves, vdd, clock, stop, address)
        stage["bitline_swing_mv"] = bitline_swing(waves, vdd, address & 1, clock, stop)
        stages.append(stage)
        full_split, cp_split = splits
        if abs(full_split) < 1e-3:
            raise WaveformError(f"no split in the full array at cycle {cycle}")
        access_error = max(access_error, 100 * abs(cp_access - full_access) / full_access)
        split_error = max(split_error, 100 * abs(cp_split - full_split) / abs(full_split))
        figures.append((full_access, cp_access, full_split, cp_split))
    return access_error, split_error, figures, worst_stages(stages)


def judge_writes(waves, sequence, vdd):
    """Accesses in which WLEN did not rise and fall, and wrong bits of bit 0 at the reads."""
    missed = 0
    wrong = 0
    reads = {cycle: expected for cycle, _, expected in stimulus.expected_reads(sequence)}
    for cycle, access in enumerate(sequence):
        if not access.enable:
            continue
        edge = stimulus.edge_ns(cycle) * 1e-9
        stop = edge + stimulus.PERIOD_NS * 1e-9
        if stop > waves["time"][-1]:
            raise WaveformError(f"the run ends before the end of cycle {cycle}")
        window = (waves["time"] >= edge) & (waves["time"] <= stop)
        high = waves["v(xdut.wlen)"][window] > vdd / 2
        pulses = int(numpy.count_nonzero(high[1:] & ~high[:-1]))
        # exactly one WLEN pulse, ended within the cycle
        if pulses != 1 or high[0] or high[-1]:
            missed += 1
        if cycle in reads:
            strobe = stop - stimulus.STROBE_BEFORE_EDGE_NS * 1e-9
            level = value_at(waves, "v(q0)", strobe)
            right = level > 0.8 * vdd if reads[cycle] & 1 else level < 0.2 * vdd
            wrong += 0 if right else 1
    return missed, wrong


def demo_sequence():
    words = os.environ.get("DEMO_WORDS", "8")
    try:
        return stimulus.address_sequence(int(words))
    except ValueError as error:
        raise WaveformError(f"DEMO_WORDS={words}: {error}") from error


SEQUENCES = {
    "macro": stimulus.macro_sequence,
    "address": stimulus.address_sequence,
    "demo": demo_sequence,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sequence", choices=sorted(SEQUENCES) + ["cp", "writes", "energy"])
    parser.add_argument("waves", nargs="?", default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--table", action="store_true", help="print every read against its write")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves_path = arguments.waves or os.path.join(folder, "waves.txt")
    vdd = arguments.vdd if arguments.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not numpy.isfinite(vdd) or vdd <= 0:
        print("readback: no supply voltage given", file=sys.stderr)
        return 2
    if arguments.sequence == "cp":
        return main_cp(waves_path, vdd)
    if arguments.sequence == "writes":
        return main_writes(waves_path, vdd)
    if arguments.sequence == "energy":
        return main_energy(waves_path, vdd)
    try:
        sequence = SEQUENCES[arguments.sequence]()
        waves = load_waves(waves_path)
        table = [] if arguments.table else None
        errors, bits, access = judge_reads(waves, sequence, vdd, table)
        energy = read_energy(waves, sequence, vdd)
        disturb = wordline_disturb(waves, sequence) if arguments.sequence == "macro" else None
    except (WaveformError, KeyError) as error:
        print(f"readback: {error}", file=sys.stderr)
        return 1
    if table is not None:
        print("cycle  address  written  read  wrong bits")
        for cycle, address, expected, word, wrong in table:
            print(f"{cycle:5d}  {address:7d}     0x{expected:02x}  0x{word:02x}  {wrong:10d}")
    print(f"errors = {errors}")
    print(f"bits_checked = {bits}")
    print(f"access_ns = {access * 1e9:.4f}")
    print(f"read_energy_pj = {energy * 1e12:.4f}")
    if disturb is not None:
        print(f"wl_disturb_mv = {disturb * 1e3:.2f}")
    return 0


def main_energy(waves_path, vdd):
    sequence = stimulus.energy_sequence()
    try:
        waves = load_waves(waves_path)
        errors, bits, _ = judge_reads(waves, sequence, vdd)
        # the first read only sets Q to the complement of the next one
        energies = energy_by_supply(waves, sequence, vdd, first=1)
    except (WaveformError, KeyError) as error:
        print(f"readback: {error}", file=sys.stderr)
        return 1
    print(f"errors = {errors}")
    print(f"bits_checked = {bits}")
    for source, energy in sorted(energies.items()):
        print(f"{source.removeprefix('v')}_pj = {energy * 1e12:.4f}")
    print(f"total_pj = {sum(energies.values()) * 1e12:.4f}")
    return 0


def main_writes(waves_path, vdd):
    try:
        missed, wrong = judge_writes(load_waves(waves_path), stimulus.writes_sequence(), vdd)
    except (WaveformError, KeyError) as error:
        print(f"readback: {error}", file=sys.stderr)
        return 1
    print(f"wlen_missed = {missed}")
    print(f"wrong_bits = {wrong}")
    print(f"failures = {missed + wrong}")
    return 0


def main_cp(waves_path, vdd):
    try:
        waves = load_waves(waves_path)
        access_error, split_error, figures, stages = compare_paths(waves, vdd)
    except (WaveformError, KeyError) as error:
        print(f"readback: {error}", file=sys.stderr)
        return 1
    for number, (full_access, cp_access, full_split, cp_split) in enumerate(figures):
        print(f"read {number}: full array {full_access * 1e9:.4f} ns {full_split * 1e3:.2f} mV, "
              f"critical path {cp_access * 1e9:.4f} ns {cp_split * 1e3:.2f} mV")
    print(f"error_pct = {access_error:.3f}")
    print(f"split_error_pct = {split_error:.3f}")
    for name, value in stages.items():
        scale = 1e3 if name.endswith("_mv") else 1e12
        print(f"{name} = {value * scale:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

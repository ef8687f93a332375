import math

import numpy
import pytest

from peripherytrim import readback, stimulus, trim

VDD = 1.2
WORDLINE = 0.4e-9
WORDLINE_DELAY = 0.1e-9
SENSE = 0.8e-9
SLOPE = 0.5e9  # volts a second on the falling input, so 150 mV at sense
SPLIT = SLOPE * (SENSE - WORDLINE - WORDLINE_DELAY)


def step(time, start, rise=20e-12):
    return numpy.clip((time - start) / rise, 0, 1)


def search_waves(sequence, access=1.0e-9, slope=SLOPE, wrong_cycles=(), stuck_cycles=(), residual=0.0):
    """Critical-path waveforms of a sequence; the wordline opens WORDLINE_DELAY after WLEN."""
    cycles = len(sequence) + 1
    time = numpy.arange(0, stimulus.edge_ns(cycles) * 1e-9, 5e-12)
    waves = {"time": time}
    clock = numpy.zeros_like(time)
    wlen = numpy.zeros_like(time)
    sae = numpy.zeros_like(time)
    bl = numpy.full_like(time, VDD)
    blb = numpy.full_like(time, VDD)
    q = numpy.zeros_like(time)
    reads = {cycle: expected for cycle, _, expected in stimulus.expected_reads(sequence)}
    for cycle in range(cycles):
        edge = stimulus.edge_ns(cycle) * 1e-9
        clock += VDD * (step(time, edge) - step(time, edge + stimulus.PERIOD_NS * 0.5e-9))
        if cycle not in reads:
            continue
        bit = reads[cycle] & 1
        if cycle in wrong_cycles:
            bit ^= 1
        window = (step(time, edge + WORDLINE) - step(time, edge + 1.5e-9))
        wlen += VDD * window
        sae += VDD * (step(time, edge + SENSE) - step(time, edge + 1.5e-9))
        open_time = WORDLINE + WORDLINE_DELAY
        developing = numpy.clip(time - edge - open_time, 0, SENSE - open_time) * slope * window
        (blb if bit else bl)[:] -= developing
        (bl if bit else blb)[:] += residual * (time >= edge) * (time < edge + 1.5e-9)
        if cycle not in stuck_cycles:
            q = numpy.where(time >= edge + access, VDD * bit, q)
    waves.update({"v(clk)": clock, "v(q0)": q, "v(xdut.wlen)": wlen, "v(xdut.sae)": sae,
                  "v(xdut.xslice0.sa_bl)": bl, "v(xdut.xslice0.sa_blb)": blb})
    return waves


def test_blocks_read_opposite_data_back_to_back_and_flip_every_cell():
    sequence = trim.search_sequence()
    reads = [expected for _, _, expected in stimulus.expected_reads(sequence)]
    assert len(reads) == 32
    assert all(reads[n] != reads[n + 1] for n in range(len(reads) - 1))
    writes = [(access.address, access.data) for access in sequence if access.enable and access.write]
    for address in (trim.ADDRESS, trim.NEIGHBOUR):
        data = [value for where, value in writes if where == address]
        assert all(data[n] != data[n + 1] for n in range(len(data) - 1))


def test_corner_reads_alternate_and_production_writes_flip():
    sequence = trim.corner_sequence(7)
    reads = [expected for _, _, expected in stimulus.expected_reads(sequence)]
    assert reads == [0xFF, 0x00, 0xFF, 0x00, 0xFF, 0x00]
    writes = [(access.address, access.data) for access in sequence if access.enable and access.write]
    assert writes == [(30, 0xFF), (31, 0x00), (30, 0x00), (31, 0xFF)]
    codes = trim.cycle_codes(sequence, trim.SLOWEST)
    assert [codes[cycle] for cycle, _, _ in stimulus.expected_reads(sequence)] == [15, 15, 0, 0, 7, 7]


def test_codes_follow_the_blocks():
    sequence = trim.search_sequence()
    codes = trim.cycle_codes(sequence, trim.SLOWEST)
    read_codes = [codes[cycle] for cycle, _, _ in stimulus.expected_reads(sequence)]
    assert read_codes == [code for code in range(15, -1, -1) for _ in range(2)]


def test_judge_known_split_access_and_sign():
    sequence = trim.corner_sequence(7)
    reads = trim.judge(search_waves(sequence), sequence, VDD)
    assert len(reads) == 6
    for read in reads:
        assert read.passed
        assert read.split == pytest.approx(SPLIT, rel=0.02)
    assert [read.code for read in reads] == [15, 15, 0, 0, 7, 7]
    assert reads[-1].access == pytest.approx(1.0e-9, abs=15e-12)


def test_wrong_read_fails_with_a_negative_split():
    sequence = trim.corner_sequence(7)
    wrong = stimulus.expected_reads(sequence)[3][0]
    reads = trim.judge(search_waves(sequence, wrong_cycles=[wrong]), sequence, VDD)
    assert not reads[3].passed
    assert reads[3].split < -0.1
    assert all(read.passed for number, read in enumerate(reads) if number != 3)


def test_read_that_leaves_q_unchanged_fails_the_production_figures():
    sequence = trim.corner_sequence(7)
    stuck = stimulus.expected_reads(sequence)[5][0]
    reads = trim.judge(search_waves(sequence, stuck_cycles=[stuck]), sequence, VDD)
    with pytest.raises(trim.TrimError):
        trim.production_figures(trim.blocks(reads, 3)[2])


def read(expected, access, split, code=7):
    return trim.Read(0, code, expected, True, access, split, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_production_figures_take_the_worse_access_and_smaller_split(order):
    chosen = [read(1, 1.1e-9, 0.150), read(0, 1.4e-9, 0.120)][::order]
    assert trim.production_figures(chosen) == (1.4e-9, 0.120)


def test_production_figures_need_both_values():
    with pytest.raises(trim.TrimError):
        trim.production_figures([read(1, 1e-9, 0.1), read(1, 1e-9, 0.1)])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_residual_in_both_orders(order):
    reads = [trim.Read(0, 7, 1, True, None, 0.1, -0.004), trim.Read(1, 7, 0, True, None, 0.1, 0.002)][::order]
    assert trim.worst_residual(reads) == pytest.approx(0.004)


def test_residual_seen_when_wordline_rises():
    sequence = trim.corner_sequence(7)
    reads = trim.judge(search_waves(sequence, residual=-0.03), sequence, VDD)
    assert trim.worst_residual(reads) == pytest.approx(0.03, rel=0.05)


def passes(failing):
    return {code: code not in failing for code in range(16)}


def test_search_never_fails_ships_at_the_guard():
    assert trim.search(passes([]), 3) == (0, 3, False)


def test_search_fails_at_slowest_code_rejects():
    assert trim.search(passes([15]), 3) == (None, None, True)


def test_search_stops_at_first_fail_even_if_lower_codes_pass():
    assert trim.search(passes([9]), 3) == (10, 13, False)


@pytest.mark.parametrize("failing, expected", [(11, (12, 15, False)), (12, (13, 16, True)), (14, (15, 18, True))])
def test_search_reject_above_slowest(failing, expected):
    assert trim.search(passes([failing]), 3) == expected


def test_search_without_a_result_fails():
    results = passes([])
    del results[4]
    with pytest.raises(trim.TrimError):
        trim.search(results, 3)


def test_missing_sense_enable_fails_the_read_and_the_split():
    sequence = trim.corner_sequence(7)
    waves = search_waves(sequence)
    waves["v(xdut.sae)"] = numpy.zeros_like(waves["time"])
    reads = trim.judge(waves, sequence, VDD)
    assert not any(read.passed for read in reads)
    assert all(math.isnan(read.split) for read in reads)
    with pytest.raises(trim.TrimError):
        trim.smallest_split(reads[:2])


def test_search_header_sets_test_condition():
    header = "* ss\n.lib models.lib mos_ss\n.option seed=1\n.temp 100\n.param vdd=1.08\n"
    text = trim.search_header(header)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 100" not in text and "vdd=1.08" not in text
    assert ".lib models.lib mos_ss" in text


@pytest.mark.parametrize("header", ["* tt\n.param vdd=1.2\n", "* tt\n.temp 27\n", "garbled"])
def test_search_header_without_condition_fails(header):
    with pytest.raises(trim.TrimError):
        trim.search_header(header)


def test_missing_waveform_column_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 garbled\n")
    with pytest.raises(readback.WaveformError):
        readback.load_waves(path)


def test_main_fails_without_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) == 1


def cycle_waves(sequence, late_cycles=(), dropped_cycles=()):
    """search_waves with a WLEN pulse in every access, writes too."""
    waves = search_waves(sequence, stuck_cycles=late_cycles)
    time = waves["time"]
    reads = {cycle: expected for cycle, _, expected in stimulus.expected_reads(sequence)}
    for cycle, access in enumerate(sequence):
        edge = stimulus.edge_ns(cycle) * 1e-9
        if access.enable and access.write:
            waves["v(xdut.wlen)"] = waves["v(xdut.wlen)"] + VDD * (step(time, edge + WORDLINE) - step(time, edge + 1.5e-9))
        if cycle in dropped_cycles:
            waves["v(xdut.wlen)"] = numpy.where((time > edge) & (time < edge + 2.9e-9), 0.0, waves["v(xdut.wlen)"])
        if cycle in late_cycles:
            # Q lands 0.2 ns after the next edge
            late = stimulus.edge_ns(cycle + 1) * 1e-9 + 0.2e-9
            waves["v(q0)"] = numpy.where(time >= late, VDD * (reads[cycle] & 1), waves["v(q0)"])
    return waves


def test_period_failures_none_on_a_clean_run():
    sequence = trim.corner_sequence(7)
    assert trim.period_failures(cycle_waves(sequence), sequence, VDD) == 0


def test_period_failures_count_a_dropped_write_and_a_dropped_read():
    sequence = trim.corner_sequence(7)
    write = next(cycle for cycle, access in enumerate(sequence) if access.enable and access.write)
    read_at_fastest = stimulus.expected_reads(sequence)[2][0]
    waves = cycle_waves(sequence, dropped_cycles=[write, read_at_fastest])
    assert trim.period_failures(waves, sequence, VDD) == 2


def test_period_failures_count_a_slowest_code_read_after_the_next_edge():
    sequence = trim.corner_sequence(7)
    reads = stimulus.expected_reads(sequence)
    # the second read at code 15 expects a 0 after a 1, so a late Q is still high at the next edge
    late = reads[1][0]
    assert trim.period_failures(cycle_waves(sequence, late_cycles=[late]), sequence, VDD) == 1
    # a late read at the production code is left to the access row
    production = reads[4][0]
    assert trim.period_failures(cycle_waves(sequence, late_cycles=[production]), sequence, VDD) == 0


def test_period_failures_fail_on_a_run_cut_short():
    sequence = trim.corner_sequence(7)
    waves = cycle_waves(sequence)
    short = waves["time"] < stimulus.edge_ns(len(sequence) - 1) * 1e-9
    waves = {name: values[short] for name, values in waves.items()}
    with pytest.raises(trim.TrimError):
        trim.period_failures(waves, sequence, VDD)

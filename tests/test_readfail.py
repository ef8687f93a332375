import math

import pytest

from model import bench, readfail


def condition(**changes):
    values = dict(icell=43e-6, cbit=40e-15, lost=70e-12, fixed=90e-12, starved=3.6e-9, clock=500e-12,
                  wordline=155e-12, sense=(0.0, 0.03), offset=12e-3,
                  offset_samples=(-5e-3, 0.0, 5e-3), noise=0.4e-3)
    values.update(changes)
    return readfail.Condition(**values)


def test_gaussian_tail_at_a_known_split():
    # a zero-mean amplifier at 4 sigma fails either way with 2 Q(4) = 6.334e-5
    assert readfail.amplifier_fail(0.060, 0.0, 0.015) == pytest.approx(6.334e-5, rel=1e-3)
    word = readfail.log10_word_fail(0.060, 0.0, 0.015)
    assert word == pytest.approx(math.log10(1 - (1 - 6.334e-5) ** 8), abs=2e-3)


def test_far_tail_stays_finite():
    # 2 Q(40) is about 7.3e-350, below a double, and the log must still come out
    value = readfail.log10_word_fail(0.600, 0.0, 0.015)
    assert value == pytest.approx(math.log10(8 * 2) + (-0.5 * 1600 - math.log(40 * math.sqrt(2 * math.pi))) / math.log(10), abs=0.01)


def test_delay_fit_recovers_fixed_and_starved_parts():
    delays = {code: 90e-12 + 3.6e-9 / readfail.units(code) for code in (15, 10, 5, 0)}
    fixed, starved = readfail.fit_delay(delays)
    assert fixed == pytest.approx(90e-12, rel=1e-6)
    assert starved == pytest.approx(3.6e-9, rel=1e-6)


def test_units_run_from_seven_to_twenty_two():
    assert readfail.units(15) == 7
    assert readfail.units(0) == 22
    with pytest.raises(readfail.ModelError):
        readfail.units(16)


def test_split_and_access_follow_the_equations():
    corner = condition()
    developing = 90e-12 + 3.6e-9 / 12 - 155e-12 - 70e-12
    assert corner.split(10) == pytest.approx(43e-6 / 40e-15 * developing)
    assert corner.access(10) == pytest.approx(500e-12 + corner.delay(10) - 0.03 * math.log(corner.split(10)))


def test_sense_fit_through_two_points():
    a, b = readfail.fit_sense([(0.2, 300e-12), (0.05, 350e-12)])
    assert a - b * math.log(0.2) == pytest.approx(300e-12)
    assert a - b * math.log(0.05) == pytest.approx(350e-12)
    with pytest.raises(readfail.ModelError):
        readfail.fit_sense([(0.1, 300e-12), (0.1, 310e-12)])


def test_sigma_takes_the_larger_of_measured_and_floor():
    small = condition(offset_samples=(-5e-3, 5e-3))
    large = condition(offset_samples=(-30e-3, 30e-3))
    assert small.sigma() == pytest.approx(math.hypot(15e-3, 0.4e-3))
    assert large.sigma() == pytest.approx(math.hypot(large.measured_sigma(), 0.4e-3))
    assert large.measured_sigma() > 15e-3


def test_floor_guard_picks_the_first_code_over_100_mv_in_both_orders():
    low, high = condition(icell=30e-6), condition(icell=60e-6)
    assert readfail.floor_guard(low) > readfail.floor_guard(high)
    assert readfail.split_ok(readfail.floor_guard(low), low)
    assert readfail.split_ok(readfail.floor_guard(high), high)


def test_model_guard_grows_when_the_corner_loses_split():
    search = condition()
    weaker = condition(icell=28e-6)
    assert readfail.model_guard(weaker, search) > readfail.model_guard(search, search)


def test_guarded_fail_bound_has_no_zero_over_zero():
    search = condition()
    for last in range(0, 16):
        bound = readfail.guarded_fail(search, search, last, 0 if last == 15 else 1)
        assert bound is None or 0 <= bound <= 1


def test_missing_noise_fails():
    with pytest.raises(readfail.ModelError):
        condition(noise=None).sigma()


def test_echoed_figure_missing_or_garbled_fails():
    with pytest.raises(bench.BenchError):
        bench.echoed("icell = 4.3e-05\n", "noise")
    with pytest.raises(bench.BenchError):
        bench.echoed("noise = nan\n", "noise")
    with pytest.raises(bench.BenchError):
        bench.echoed("noise = 1.2.3\n", "noise")
    assert bench.echoed("noise = 3.9e-04\n", "noise") == pytest.approx(3.9e-4)


def test_offset_search_without_a_bracket_fails():
    log = "offset step -0.064 1\noffset step 0.064 1\n"
    with pytest.raises(bench.BenchError):
        bench.offset_of(log)


def test_mismatch_header_keeps_one_seed():
    header = (".lib /kit/cornerMOSlv.lib mos_ff\n.lib /kit/cornerMOShv.lib mos_ff\n"
              ".lib /kit/cornerRES.lib res_bcs\n.option seed=1\n.temp 100\n")
    text = bench.mismatch_header(header, 4)
    assert "mos_ff_mismatch" in text and text.count("_mismatch") == 2
    assert ".option seed=4" in text and ".option seed=1" not in text
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(header.replace(".option seed=1\n", ""), 4)


def test_slice_wire_sums_both_ends(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt column_slice SAE PRE_N VSS\nC1 SAE VSS 1e-15\nC2 SAE PRE_N 2e-15\n.ends\n")
    wire = bench.slice_wire(netlist)
    assert wire["SAE"] == pytest.approx(3e-15)
    assert wire["PRE_N"] == pytest.approx(2e-15)
    netlist.write_text(".subckt delay_line A\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.slice_wire(netlist)

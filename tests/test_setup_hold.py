import numpy
import pytest

from peripherytrim import setup_hold, stimulus
from peripherytrim.setup_hold import Boundary, Outcome, SweepError

VDD = 1.2


def step(time, start, rise=20e-12):
    return numpy.clip((time - start) / rise, 0, 1)


def case_named(name):
    return next(case for case in setup_hold.cases() if case.name == name)


def sweep_waves(case, pin_time, wrong_cycle=None, clock_delay=30e-12, length=None):
    """Clock, the moved pin and Q of a case whose reads return their bits one nanosecond after the edge."""
    cycles = len(case.cycles)
    time = numpy.arange(0, length or stimulus.edge_ns(cycles) * 1e-9, 5e-12)
    clock = numpy.zeros_like(time)
    for cycle in range(cycles):
        edge = stimulus.edge_ns(cycle) * 1e-9 + clock_delay
        clock += VDD * (step(time, edge) - step(time, edge + 1.5e-9))
    values = setup_hold.levels(case.cycles)[case.pin]
    pin = VDD * values[case.into - 1] + VDD * (values[case.into] - values[case.into - 1]) * step(time, pin_time)
    q = numpy.zeros_like(time)
    for number, bit in setup_hold.expected_reads(case.cycles):
        if number == wrong_cycle:
            bit ^= 1
        q = numpy.where(time >= stimulus.edge_ns(number) * 1e-9 + 1e-9, VDD * bit, q)
    return {"time": time, "v(clk)": clock, f"v({case.pin.lower()})": pin, "v(q0)": q}


def test_every_pin_but_the_unconnected_data_has_four_cases():
    cases = setup_hold.cases()
    assert len(cases) == 32
    assert len({case.name for case in cases}) == 32
    for pin in ["CE", "WE", "A0", "A1", "A2", "A3", "A4", "D0"]:
        names = sorted(case.name for case in cases if case.pin == pin)
        assert names == [f"{pin}_{kind}_{way}" for kind in ("hold", "setup") for way in ("fall", "rise")]


def test_moved_edge_sits_next_to_its_clock_edge():
    for case in setup_hold.cases():
        values = setup_hold.levels(case.cycles)[case.pin]
        assert values[case.into] != values[case.into - 1]
        assert case.into == (case.edge if case.kind == "setup" else case.edge + 1)
        reads = setup_hold.expected_reads(case.cycles)
        assert reads and reads[-1][0] >= case.edge


def test_data_hold_writes_zero_over_one_and_raises_d_after_the_edge():
    case = case_named("D0_hold_rise")
    assert case.cycles[case.edge] == setup_hold.write(setup_hold.TARGET, 0)
    assert setup_hold.expected_reads(case.cycles) == [(2, 1), (4, 0)]
    assert setup_hold.levels(case.cycles)["D0"][case.into] == 1


def test_barred_access_would_change_the_read():
    case = case_named("CE_setup_fall")
    barred = case.cycles[case.edge]
    assert not barred.enable and barred.write
    enabled = case.cycles[:case.edge] + (setup_hold.write(barred.address, barred.data),) + case.cycles[case.edge + 1:]
    assert setup_hold.expected_reads(case.cycles)[-1] != setup_hold.expected_reads(enabled)[-1]


def test_address_cases_read_both_words():
    case = case_named("A3_hold_fall")
    addresses = {cycle.address for cycle in case.cycles[case.edge:]}
    assert addresses == {setup_hold.TARGET, setup_hold.TARGET ^ 8}


def test_moved_pwl_places_one_edge():
    points = setup_hold.moved_pwl([0, 1, 0, 1], 2, 6.25).split()
    assert points[6:10] == ["6.2500n", "{vdd*1}", "6.3000n", "{vdd*0}"]
    assert points[2] == f"{stimulus.edge_ns(1) - 1.5:.4f}n"
    assert points[10] == f"{stimulus.edge_ns(3) - 1.5:.4f}n"


def test_moved_pwl_refuses_an_edge_past_the_next_one():
    with pytest.raises(SweepError):
        setup_hold.moved_pwl([0, 1, 0, 1], 2, 10.5)
    with pytest.raises(SweepError):
        setup_hold.moved_pwl([0, 1, 1, 0], 2, 6.25)


def test_judge_reads_skew_at_the_pins():
    case = case_named("D0_hold_rise")
    edge = stimulus.edge_ns(case.edge) * 1e-9
    outcome = setup_hold.judge(sweep_waves(case, edge + 140e-12), case, 0.1, VDD)
    assert outcome.passed
    # both 20 ps ramps cross half way 10 ps in, so the skew is the 110 ps between their starts
    assert outcome.skew_ps == pytest.approx(110, abs=1)
    early = setup_hold.judge(sweep_waves(case, edge - 200e-12), case, -0.2, VDD)
    assert early.skew_ps == pytest.approx(-230, abs=1)


def test_judge_fails_a_wrong_read():
    case = case_named("A1_setup_rise")
    edge = stimulus.edge_ns(case.edge) * 1e-9
    last = setup_hold.expected_reads(case.cycles)[-1][0]
    assert not setup_hold.judge(sweep_waves(case, edge, wrong_cycle=last), case, 0.0, VDD).passed


def test_judge_fails_on_a_missing_or_short_run():
    case = case_named("WE_setup_fall")
    edge = stimulus.edge_ns(case.edge) * 1e-9
    waves = sweep_waves(case, edge)
    del waves["v(we)"]
    with pytest.raises(KeyError):
        setup_hold.judge(waves, case, 0.0, VDD)
    with pytest.raises(SweepError):
        setup_hold.judge(sweep_waves(case, edge, length=edge + 1.5e-9), case, 0.0, VDD)
    with pytest.raises(SweepError):
        setup_hold.judge(sweep_waves(case, edge + 2e-9), case, 0.0, VDD)


def pins_at(boundary_ns, kind, driver_ps=13.0):
    """A part whose input passes on one side of a boundary, with the pin driver 13 ps slower than the source."""
    def evaluate(offset_ns):
        passed = offset_ns <= boundary_ns if kind == "setup" else offset_ns >= boundary_ns
        return Outcome(passed, offset_ns * 1e3 + driver_ps)
    return evaluate


def test_search_finds_a_setup_after_the_edge_as_negative():
    result = setup_hold.search(pins_at(0.237, "setup"), "setup")
    assert -250 <= result.figure_ps <= -250 + 12.5
    assert result.passing_ns <= 0.237 < result.failing_ns
    assert result.failing_ns - result.passing_ns == pytest.approx(0.0125)


def test_search_finds_a_hold_before_the_edge_as_negative():
    result = setup_hold.search(pins_at(-0.1, "hold"), "hold")
    assert -87 <= result.figure_ps <= -87 + 12.5
    assert result.failing_ns < -0.1 <= result.passing_ns


def test_search_without_both_outcomes_fails():
    with pytest.raises(SweepError):
        setup_hold.search(pins_at(1.5, "setup"), "setup")
    with pytest.raises(SweepError):
        setup_hold.search(pins_at(1.5, "hold"), "hold")
    with pytest.raises(SweepError):
        setup_hold.search(pins_at(0.0, "hold"), "recovery")


def test_worst_takes_the_larger_in_either_order():
    rise, fall = case_named("A0_hold_rise"), case_named("A0_hold_fall")
    small, large = Boundary(40.0, 0.0, 0.0), Boundary(65.0, 0.0, 0.0)
    assert setup_hold.worst([(rise, small), (fall, large)]) == {("A0", "hold"): 65.0}
    assert setup_hold.worst([(rise, large), (fall, small)]) == {("A0", "hold"): 65.0}
    negative = setup_hold.worst([(rise, Boundary(-120.0, 0, 0)), (fall, Boundary(-30.0, 0, 0))])
    assert negative == {("A0", "hold"): -30.0}

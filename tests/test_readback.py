import numpy
import pytest

from peripherytrim import readback, stimulus

VDD = 1.2


def ramp_waves(stop, step=1e-12):
    time = numpy.arange(0, stop, step)
    return {"time": time}


def test_crossing_known_time():
    waves = ramp_waves(2e-9)
    waves["v(x)"] = numpy.clip((waves["time"] - 1e-9) / 100e-12, 0, 1) * VDD
    crossing = readback.crossing_after(waves, "v(x)", VDD / 2, 0, 2e-9)
    assert crossing == pytest.approx(1.05e-9, abs=1e-12)


def test_rising_after_skips_a_falling_edge():
    waves = ramp_waves(3e-9)
    # high from the last read until 0.5 ns, then a new rise at 2 ns
    waves["v(x)"] = VDD - pulse(waves["time"], 0.5e-9, 2e-9)
    assert readback.crossing_after(waves, "v(x)", VDD / 2, 0, 3e-9) == pytest.approx(0.5e-9, abs=2e-12)
    assert readback.rising_after(waves, "v(x)", VDD / 2, 0, 3e-9) == pytest.approx(2e-9, abs=2e-12)
    assert readback.rising_after(waves, "v(x)", VDD / 2, 0, 1.5e-9) is None


def test_crossing_falling_edge_and_none():
    waves = ramp_waves(2e-9)
    waves["v(x)"] = VDD - numpy.clip((waves["time"] - 0.5e-9) / 200e-12, 0, 1) * VDD
    assert readback.crossing_after(waves, "v(x)", VDD / 2, 0, 2e-9) == pytest.approx(0.6e-9, abs=1e-12)
    assert readback.crossing_after(waves, "v(x)", VDD / 2, 1e-9, 2e-9) is None


def sequence_waves(sequence, q_words, access=0.8e-9):
    """Clock and Q of a run in which each read's word appears access after its edge."""
    cycles = len(sequence) + 1
    waves = ramp_waves(stimulus.edge_ns(cycles) * 1e-9, 5e-12)
    time = waves["time"]
    clock = numpy.zeros_like(time)
    for cycle in range(cycles):
        edge = stimulus.edge_ns(cycle) * 1e-9
        clock[(time >= edge) & (time < edge + stimulus.PERIOD_NS * 0.5e-9)] = VDD
    waves["v(clk)"] = clock
    for bit in range(stimulus.BITS):
        level = numpy.zeros_like(time)
        for cycle, word in q_words:
            start = stimulus.edge_ns(cycle) * 1e-9 + access
            level[time >= start] = VDD * ((word >> bit) & 1)
        waves[f"v(q{bit})"] = level
    return waves


def test_reads_all_correct_give_no_error_and_access():
    sequence = stimulus.address_sequence()
    reads = stimulus.expected_reads(sequence)
    waves = sequence_waves(sequence, [(cycle, word) for cycle, _, word in reads])
    errors, bits, access = readback.judge_reads(waves, sequence, VDD)
    assert (errors, bits) == (0, 256)
    assert access == pytest.approx(0.8e-9, abs=10e-12)


def test_read_that_leaves_q_unchanged_counts_as_errors():
    sequence = stimulus.address_sequence()
    reads = stimulus.expected_reads(sequence)
    # the fifth read never reaches Q, which keeps the word before it
    words = [(cycle, word) for number, (cycle, _, word) in enumerate(reads) if number != 4]
    waves = sequence_waves(sequence, words)
    errors, _, _ = readback.judge_reads(waves, sequence, VDD)
    assert errors == bin(reads[4][2] ^ reads[3][2]).count("1")
    assert errors > 0


def test_critical_path_read_that_leaves_q_unchanged_fails():
    sequence = stimulus.cp_sequence()
    reads = stimulus.expected_reads(sequence)
    waves = sequence_waves(sequence, [(cycle, word) for cycle, _, word in reads])
    waves["v(qc0)"] = numpy.zeros_like(waves["time"])
    for name in ("xdut", "xcp"):
        waves[f"v({name}.sae)"] = waves["v(clk)"]
        waves[f"v({name}.xslice0.sa_bl)"] = numpy.full_like(waves["time"], VDD)
        waves[f"v({name}.xslice0.sa_blb)"] = numpy.full_like(waves["time"], VDD - 0.1)
    with pytest.raises(readback.WaveformError):
        readback.compare_paths(waves, VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(readback.WaveformError):
        readback.load_waves(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(q0)\n0 1.2\n1e-9 not-a-number\n")
    with pytest.raises(readback.WaveformError):
        readback.load_waves(garbled)


def test_unique_words_are_unique_and_pairs_opposite():
    words = [stimulus.unique_word(address) for address in range(stimulus.WORDS)]
    assert len(set(words)) == stimulus.WORDS
    for address in range(0, stimulus.WORDS, 2):
        assert words[address] ^ words[address + 1] == 0xFF


def pulse(time, rise, fall, vdd=VDD, edge=50e-12):
    """High from rise to fall with linear edges, crossing VDD/2 at rise and at fall."""
    up = numpy.clip((time - rise) / edge + 0.5, 0, 1)
    down = numpy.clip((time - fall) / edge + 0.5, 0, 1)
    return vdd * (up - down)


def stage_waves(clock=0.1e-9, enable=0.6e-9, wordline=0.75e-9, isolation=0.95e-9, sense=1.0e-9, output=1.3e-9):
    waves = ramp_waves(3e-9)
    time = waves["time"]
    waves["v(clk)"] = pulse(time, clock, 1.6e-9)
    waves["v(xdut.wlen)"] = pulse(time, enable, 1.8e-9)
    waves["v(xdut.wl15)"] = pulse(time, wordline, 1.9e-9)
    waves["v(xdut.sae)"] = pulse(time, sense, 2.0e-9)
    waves["v(q0)"] = pulse(time, output, 3.5e-9)
    # the selected mux gate opens at 0.3 ns and closes at the isolation edge
    waves["v(xdut.rsel0_n)"] = VDD - pulse(time, 0.3e-9, isolation)
    waves["v(xdut.rsel1_n)"] = numpy.full_like(time, VDD)
    return waves


def test_stage_times_known_answer():
    stages = readback.stage_times(stage_waves(), VDD, 0.1e-9, 2.9e-9, 30)
    assert stages["clk_to_wlen_ps"] == pytest.approx(500e-12, abs=2e-12)
    assert stages["wlen_to_wl_ps"] == pytest.approx(150e-12, abs=2e-12)
    assert stages["wl_to_sae_ps"] == pytest.approx(250e-12, abs=2e-12)
    assert stages["sae_to_q_ps"] == pytest.approx(300e-12, abs=2e-12)
    assert stages["isolation_to_sae_ps"] == pytest.approx(50e-12, abs=2e-12)
    assert stages["sae_to_wordline_off_ps"] == pytest.approx(900e-12, abs=2e-12)


def test_bitline_swing_takes_the_lower_side_of_the_column():
    waves = ramp_waves(3e-9)
    time = waves["time"]
    falling = VDD - numpy.clip((time - 1e-9) / 1e-9, 0, 1) * 0.4
    for name, values in (("bl0", falling), ("blb0", numpy.full_like(time, VDD)),
                         ("bl1", numpy.full_like(time, VDD)), ("blb1", falling - 0.2)):
        waves[f"v(xdut.{name})"] = values
    assert readback.bitline_swing(waves, VDD, 0, 0, 3e-9) == pytest.approx(0.4, abs=1e-3)
    assert readback.bitline_swing(waves, VDD, 1, 0, 3e-9) == pytest.approx(0.6, abs=1e-3)
    assert readback.bitline_swing(waves, VDD, 0, 0, 1.5e-9) == pytest.approx(0.2, abs=2e-3)
    with pytest.raises(KeyError):
        readback.bitline_swing({"time": time}, VDD, 0, 0, 3e-9)


def test_isolation_after_sense_is_negative():
    stages = readback.stage_times(stage_waves(isolation=1.08e-9), VDD, 0.1e-9, 2.9e-9, 30)
    assert stages["isolation_to_sae_ps"] == pytest.approx(-80e-12, abs=2e-12)


def test_worst_stages_in_both_orders():
    early = {"clk_to_wlen_ps": 1.0, "wlen_to_wl_ps": 5.0, "isolation_to_sae_ps": 3.0}
    late = {"clk_to_wlen_ps": 2.0, "wlen_to_wl_ps": 4.0, "isolation_to_sae_ps": -1.0}
    for stages in ([early, late], [late, early]):
        worst = readback.worst_stages(stages)
        assert worst == {"clk_to_wlen_ps": 2.0, "wlen_to_wl_ps": 5.0, "isolation_to_sae_ps": -1.0}


def test_stage_times_fail_on_a_mux_that_never_closes():
    waves = stage_waves()
    waves["v(xdut.rsel0_n)"] = VDD - pulse(waves["time"], 0.3e-9, 5e-9)
    with pytest.raises(readback.WaveformError):
        readback.stage_times(waves, VDD, 0.1e-9, 2.9e-9, 30)


def writes_waves(fall_in_every_cycle=True, q_level=VDD):
    sequence = stimulus.writes_sequence()
    waves = ramp_waves(stimulus.edge_ns(len(sequence) + 1) * 1e-9, 5e-12)
    time = waves["time"]
    enable = numpy.zeros_like(time)
    for cycle, access in enumerate(sequence):
        if access.enable:
            edge = stimulus.edge_ns(cycle) * 1e-9
            fall = edge + 1.2e-9 if fall_in_every_cycle or cycle != 2 else edge + 4e-9
            enable = numpy.maximum(enable, pulse(time, edge + 0.6e-9, fall))
    waves["v(xdut.wlen)"] = numpy.clip(enable, 0, VDD)
    waves["v(q0)"] = numpy.full_like(time, q_level)
    return sequence, waves


def test_writes_pass_with_wlen_falling_and_q_right():
    sequence, waves = writes_waves()
    assert readback.judge_writes(waves, sequence, VDD) == (0, 0)


def test_writes_fail_when_wlen_stays_high():
    sequence, waves = writes_waves(fall_in_every_cycle=False)
    missed, _ = readback.judge_writes(waves, sequence, VDD)
    assert missed >= 1


def test_writes_fail_on_a_wrong_read():
    sequence, waves = writes_waves(q_level=0.0)
    assert readback.judge_writes(waves, sequence, VDD) == (0, 1)


def test_writes_fail_on_a_second_wlen_pulse():
    sequence, waves = writes_waves()
    time = waves["time"]
    edge = stimulus.edge_ns(2) * 1e-9
    waves["v(xdut.wlen)"] = numpy.clip(waves["v(xdut.wlen)"] + pulse(time, edge + 1.5e-9, edge + 1.8e-9), 0, VDD)
    missed, _ = readback.judge_writes(waves, sequence, VDD)
    assert missed == 1


def energy_waves(sequence, charges):
    """A supply current of a fixed charge in each read cycle, 1 ns after its edge."""
    cycles = len(sequence) + 1
    waves = ramp_waves(stimulus.edge_ns(cycles) * 1e-9, 5e-12)
    current = numpy.zeros_like(waves["time"])
    for (cycle, _, _), charge in zip(stimulus.expected_reads(sequence), charges):
        pulse = (waves["time"] >= stimulus.edge_ns(cycle) * 1e-9 + 1e-9)
        pulse &= waves["time"] < stimulus.edge_ns(cycle) * 1e-9 + 1.1e-9
        current[pulse] = -charge / 100e-12
    waves["i(vvdd_slices)"] = current
    return waves


def test_energy_by_supply_leaves_out_the_first_reads():
    sequence = stimulus.energy_sequence()
    waves = energy_waves(sequence, [9e-12, 1e-12, 3e-12])
    energies = readback.energy_by_supply(waves, sequence, VDD, first=1)
    assert energies["vvdd_slices"] == pytest.approx(2e-12 * VDD, rel=0.03)
    energies = readback.energy_by_supply(waves, sequence, VDD)
    assert energies["vvdd_slices"] == pytest.approx(13e-12 / 3 * VDD, rel=0.03)


def test_energy_sequence_reads_the_complement_of_the_power_up_first():
    reads = stimulus.expected_reads(stimulus.energy_sequence())
    # Q powers up high, so the measured reads after the first one raise and lower every bit
    assert [word for _, _, word in reads] == [0x00, 0xFF, 0x00]


def test_energy_by_supply_fails_without_a_read_to_measure():
    sequence = stimulus.energy_sequence()
    waves = energy_waves(sequence, [1e-12, 1e-12, 1e-12])
    with pytest.raises(readback.WaveformError):
        readback.energy_by_supply(waves, sequence, VDD, first=3)


def test_demo_writes_every_word_once_and_reads_pairs_of_opposite_data():
    sequence = stimulus.address_sequence(8)
    writes = [access.address for access in sequence if access.enable and access.write]
    assert sorted(writes) == list(range(8)) and writes != list(range(8))
    reads = stimulus.expected_reads(sequence)
    assert [address for _, address, _ in reads] == list(range(8))
    for (_, _, even), (_, _, odd) in zip(reads[0::2], reads[1::2]):
        assert even ^ odd == 0xFF


def test_demo_refuses_an_odd_or_out_of_range_count():
    for words in (0, 7, 34):
        with pytest.raises(ValueError):
            stimulus.address_sequence(words)


def test_demo_deck_includes_the_circuits_from_its_own_folder(tmp_path):
    path = tmp_path / "deep" / "demo.sp"
    stimulus.write_demo(4, path)
    text = path.read_text()
    for line in text.splitlines():
        if line.startswith(".include"):
            assert (path.parent / line.split()[1]).resolve().is_file()
    assert text.count("tran ") == 1

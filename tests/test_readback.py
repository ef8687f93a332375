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

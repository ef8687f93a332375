import os
import subprocess
import sys
from pathlib import Path

import pytest

from peripherytrim import offset

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_post(name):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES))
    return subprocess.run(
        [sys.executable, "-m", "peripherytrim.offset", name],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def figure(output):
    lines = [line for line in output.splitlines() if line.startswith("offset_mv")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def comparator_log(threshold, low=-0.064, high=0.064, steps=12, polarity=1):
    """Echo lines of the deck's bisection around a comparator that flips at threshold."""
    def decide(differential):
        return polarity if differential > threshold else -polarity

    low_decision = decide(low)
    lines = [f"offset step {low:g} {low_decision}", f"offset step {high:g} {decide(high)}"]
    for _ in range(steps):
        middle = (low + high) / 2
        decision = decide(middle)
        lines.append(f"offset step {middle:g} {decision}")
        if decision == low_decision:
            low = middle
        else:
            high = middle
    return "\n".join(lines)


# known comparators

@pytest.mark.parametrize("name, expected_mv", [
    ("offset_positive.log", 7.30),
    ("offset_negative.log", -11.60),
])
def test_case_files(name, expected_mv):
    result = run_post(name)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(expected_mv, abs=0.5)


@pytest.mark.parametrize("threshold_mv", [-41.3, -2.2, 0.7, 13.9, 55.0])
def test_known_threshold(threshold_mv):
    steps = offset.parse_steps(comparator_log(threshold_mv * 1e-3))
    assert offset.find_offset(steps) * 1e3 == pytest.approx(threshold_mv, abs=0.5)


def test_inverted_outputs_keep_sign():
    steps = offset.parse_steps(comparator_log(0.009, polarity=-1))
    assert offset.find_offset(steps) * 1e3 == pytest.approx(9.0, abs=0.5)


# searches that must not give a figure

def test_unbracketed_fails():
    result = run_post("offset_unbracketed.log")
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_garbled_fails():
    result = run_post("offset_garbled.log")
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_truncated_fails():
    result = run_post("offset_truncated.log")
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_missing_file_fails():
    result = run_post("offset_absent.log")
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_narrow_range_fails():
    steps = offset.parse_steps(comparator_log(0.005, low=-0.03, high=0.03, steps=14))
    with pytest.raises(offset.OffsetError):
        offset.find_offset(steps)


def test_undecided_end_fails():
    steps = [(-0.064, 0), (0.064, 1)] + [(0.0, 1)] * 12
    with pytest.raises(offset.OffsetError):
        offset.find_offset(steps)


def test_step_outside_bracket_fails():
    steps = offset.parse_steps(comparator_log(0.005))
    steps[5] = (0.07, steps[5][1])
    with pytest.raises(offset.OffsetError):
        offset.find_offset(steps)


def test_bad_decision_fails():
    with pytest.raises(offset.OffsetError):
        offset.parse_steps("offset step 0.01 2")

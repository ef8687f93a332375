import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from peripherytrim import snm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_post(name, supply=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES))
    environment.pop("SIGNOFF_VDD", None)
    if supply is not None:
        environment["SIGNOFF_VDD"] = supply
    return subprocess.run(
        [sys.executable, "-m", "peripherytrim.snm", name],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def figure(output):
    lines = [line for line in output.splitlines() if line.startswith("read_snm_mv")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


# piecewise-linear inverter of gain 4 switching at 0.6 V on a 1.2 V supply:
# both lobes hold a square of side vdd/2 * (1 - 1/gain) = 450 mV
def test_ideal_butterfly():
    q_low, q_high, margin = snm.read_snm(CASES / "snm_pwl_gain4.dat")
    assert q_low == pytest.approx(0.450, abs=1e-4)
    assert q_high == pytest.approx(0.450, abs=1e-4)
    assert margin == pytest.approx(0.450, abs=1e-4)


def test_ideal_butterfly_through_post():
    result = run_post("snm_pwl_gain4.dat", supply="1.2")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(450.0, abs=0.1)


# steep inverters switching at 0.45 V and 0.55 V leave lobes of 450 mV and 550 mV
@pytest.mark.parametrize("name, small_lobe", [
    ("snm_step_q_low_small.dat", 0),
    ("snm_step_q_high_small.dat", 1),
])
def test_smaller_lobe_taken(name, small_lobe):
    q_low, q_high, margin = snm.read_snm(CASES / name)
    lobes = (q_low, q_high)
    assert lobes[small_lobe] == pytest.approx(0.450, abs=2e-3)
    assert lobes[1 - small_lobe] == pytest.approx(0.550, abs=2e-3)
    assert margin == lobes[small_lobe]

    result = run_post(name)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(450.0, abs=2.0)


def test_butterfly_is_symmetric_in_its_curves():
    sweep, forward, backward = snm.read_butterfly(CASES / "snm_step_q_low_small.dat")
    q_low, q_high = snm.lobe_squares(sweep, forward, backward)
    swapped_low, swapped_high = snm.lobe_squares(sweep, backward, forward)
    assert swapped_low == pytest.approx(q_high)
    assert swapped_high == pytest.approx(q_low)


@pytest.mark.parametrize("name", [
    "snm_missing.dat",
    "snm_garbled.dat",
    "snm_monostable.dat",
    "snm_rising.dat",
])
def test_bad_input_fails(name):
    result = run_post(name)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def test_wrong_supply_fails():
    result = run_post("snm_pwl_gain4.dat", supply="1.32")
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def test_monostable_reason():
    with pytest.raises(snm.ButterflyError, match="monostable"):
        snm.read_snm(CASES / "snm_monostable.dat")


def test_short_file_fails(tmp_path):
    path = tmp_path / "short.dat"
    sweep = np.linspace(0, 1.2, 5)
    np.savetxt(path, np.column_stack((sweep, 1.2 - sweep, 1.2 - sweep)))
    with pytest.raises(snm.ButterflyError):
        snm.read_snm(path)

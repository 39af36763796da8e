import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aldex import post_supply_ramp, tones

ROOT = Path(__file__).resolve().parents[1]
F_LO = 2.44e9
STEP = 1 / (40 * F_LO)
STOP = 2e-6


def write_startup(folder, t_on, tau):
    """An LO-rate tone that appears at t_on and settles with time constant tau."""
    time = np.arange(round(STOP / STEP) + 1) * STEP
    after = np.clip(time - t_on, 0, None)
    envelope = np.where(time > t_on, 1 - np.exp(-after / tau), 0.0)
    value = 0.02 * envelope * np.cos(2 * np.pi * F_LO * time + 0.3)
    path = folder / "supply_ramp.txt"
    with open(path, "w") as file:
        for moment, sample in zip(time, value):
            file.write(f" {moment:.8e}  {sample:.8e} \n")
    return path


def run_post(folder, vdd):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "aldex.post_supply_ramp"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_ramp_crossing():
    assert post_supply_ramp.ramp_crossing(1.8) == pytest.approx(950e-9)
    assert post_supply_ramp.ramp_crossing(1.71) == pytest.approx(1000e-9)
    assert post_supply_ramp.ramp_crossing(1.89) == pytest.approx(904.76e-9, rel=1e-4)
    with pytest.raises(tones.WaveformError, match="below 1.71 V"):
        post_supply_ramp.ramp_crossing(1.62)


@pytest.mark.parametrize("vdd, crossing_ns", [("1.8", 950.0), ("1.71", 1000.0)])
def test_startup_from_the_crossing(tmp_path, vdd, crossing_ns):
    # within 1 dB after ln(1/(1 - 10^(-1/20))) = 2.2 time constants of 100 ns
    write_startup(tmp_path, 900e-9, 100e-9)

    result = run_post(tmp_path, vdd)

    assert result.returncode == 0, result.stderr
    startup_ns = float(result.stdout.split(" = ")[1])
    expected_ns = 900 + 100 * np.log(1 / (1 - 10 ** (-1 / 20))) - crossing_ns
    assert startup_ns == pytest.approx(expected_ns, abs=5)


def test_missing_supply_fails(tmp_path):
    write_startup(tmp_path, 900e-9, 100e-9)

    result = run_post(tmp_path, None)

    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
    assert "startup_ns" not in result.stdout


def test_garbled_supply_fails(tmp_path):
    write_startup(tmp_path, 900e-9, 100e-9)

    result = run_post(tmp_path, "1.8V")

    assert result.returncode != 0
    assert "startup_ns" not in result.stdout


def test_main_refuses_half_the_arguments(capsys):
    assert post_supply_ramp.main(["iq_supply_ramp.txt"]) == 1
    assert "both" in capsys.readouterr().err


def test_main_refuses_a_ramp_that_is_no_number(capsys):
    assert post_supply_ramp.main(["iq_supply_ramp.txt", "fast"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_ramp_crossing_of_a_shorter_ramp():
    assert post_supply_ramp.ramp_crossing(1.8, 150.0) == pytest.approx(142.5e-9)

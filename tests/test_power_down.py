import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aldex import post_power_down, tones

ROOT = Path(__file__).resolve().parents[1]
F_LO = 2.44e9
STEP = 1 / (40 * F_LO)
EDGE = 200e-9
STOP = 1.2e-6


def burst(settle, stop=STOP):
    """An LO-rate tone that is off before the edge and follows settle(t) after it."""
    time = np.arange(round(stop / STEP) + 1) * STEP
    after = np.clip(time - EDGE, 0, None)
    envelope = np.where(time > EDGE, settle(after), 0.0)
    return time, 0.02 * envelope * np.cos(2 * np.pi * F_LO * time + 0.3)


def wakeup_ns(time, value):
    waveform = tones.Waveform(time, value, STEP, 1e-8 * time[-1], "synthetic")
    ends, amplitudes = post_power_down.envelope(waveform, F_LO, 10)
    return 1e9 * post_power_down.wakeup_time(ends, amplitudes, EDGE, 10, 1.0)


# KNOWN ANSWERS

@pytest.mark.parametrize("tau_ns", [50, 100])
def test_exponential_rise(tau_ns):
    tau = tau_ns * 1e-9
    # within 1 dB once 1 - exp(-t/tau) reaches 10^(-1/20)
    expected = tau_ns * math.log(1 / (1 - 10 ** (-1 / 20)))
    measured = wakeup_ns(*burst(lambda t: 1 - np.exp(-t / tau)))
    window_ns = 1e9 * 10 / F_LO
    assert expected <= measured <= expected + window_ns + 1e-6


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_and_undershoot(sign):
    # +/-3 dB for 300 ns, then exactly final: both sides of the band count
    level = 10 ** (sign * 3 / 20)
    measured = wakeup_ns(*burst(lambda t: np.where(t < 300e-9, level, 1.0)))
    assert 300 <= measured <= 300 + 1e9 * 10 / F_LO + 1e-6


def test_factor_of_two_in_time_is_seen():
    fast = wakeup_ns(*burst(lambda t: 1 - np.exp(-t / 50e-9)))
    slow = wakeup_ns(*burst(lambda t: 1 - np.exp(-t / 100e-9)))
    assert slow / fast == pytest.approx(2, rel=0.05)


# FAILURES

def test_not_settled_fails():
    with pytest.raises(tones.WaveformError, match="not settled"):
        wakeup_ns(*burst(lambda t: 1 - np.exp(-t / 600e-9)))


def test_no_output_fails():
    with pytest.raises(tones.WaveformError, match="never appears"):
        wakeup_ns(*burst(lambda t: 0 * t))


def test_missing_file_exits_nonzero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "aldex.post_power_down"], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "not found" in run.stderr
    assert "wakeup_ns" not in run.stdout

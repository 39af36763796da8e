import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aldex import post_iq_upconv, tones

ROOT = Path(__file__).resolve().parents[1]
F_LO = 2.44e9
F_IF = 10e6
STOP = 110e-9
STEP = 100e-9 / 15620  # the deck's grid at LO2 of 4.88 GHz


# HELPERS

def waveform(values, time, name="test"):
    return tones.Waveform(time, values, STEP, tones.STEP_TOLERANCE * STEP, name)


def pair_output(time, usb_v, lsb_v, lo_v, lo2_v):
    return (usb_v * np.cos(2 * np.pi * (F_LO + F_IF) * time) + lsb_v * np.cos(2 * np.pi * (F_LO - F_IF) * time)
            + lo_v * np.cos(2 * np.pi * F_LO * time + 0.4) + lo2_v * np.cos(2 * np.pi * 2 * F_LO * time + 1.1))


def columns(q_lead_deg=90.0, q_gain=1.0, usb_v=0.0178, lsb_v=0.0, lo_v=0.0, lo2_v=0.0, supply_v=0.0):
    time = np.arange(round(STOP / STEP) + 1) * STEP
    gate_i = 0.28 * np.cos(2 * np.pi * F_LO * time)
    gate_q = q_gain * 0.28 * np.cos(2 * np.pi * F_LO * time + math.radians(q_lead_deg))
    supply = 1.8 + supply_v * np.cos(2 * np.pi * 2 * F_LO * time)
    return [waveform(values, time) for values in
            (pair_output(time, usb_v, lsb_v, lo_v, lo2_v), gate_i, gate_q, supply)]


def dbm(volts):
    return 10 * math.log10(volts**2 / 100 / 1e-3)


# FIGURES

def test_upper_sideband_gain_and_suppression():
    figures = post_iq_upconv.figures(*columns(usb_v=0.0178, lsb_v=0.0178 / 100))
    assert figures["gain_db"] == pytest.approx(dbm(0.0178) + 25, abs=1e-3)
    assert figures["sideband_suppression_db"] == pytest.approx(40, abs=1e-3)


def test_suppression_turns_negative_when_the_sidebands_swap():
    figures = post_iq_upconv.figures(*columns(usb_v=0.0178 / 100, lsb_v=0.0178))
    assert figures["sideband_suppression_db"] == pytest.approx(-40, abs=1e-3)


def test_carrier_and_lo2_under_the_wanted_sideband():
    figures = post_iq_upconv.figures(*columns(lo_v=0.0178 / 10**1.5, lo2_v=0.0178 / 10**2))
    assert figures["carrier_dbc"] == pytest.approx(30, abs=1e-3)
    assert figures["lo2_dbc"] == pytest.approx(40, abs=0.01)


def test_lo2_read_through_the_strong_sideband_at_the_band_edge():
    # At 2.4735 GHz the 100 ns window holds no whole number of LO2 periods, and a
    # rectangular window leaked the wanted sideband into LO2 at about -58 dB
    time = np.arange(round(STOP / STEP) + 1) * STEP
    f_lo = 2.4735e9
    values = 0.0178 * np.cos(2 * np.pi * (f_lo + F_IF) * time) + 1e-6 * np.cos(2 * np.pi * 2 * f_lo * time)
    amplitude = tones.tone_amplitude_hann(waveform(values, time), 2 * f_lo, 10e-9, STOP, whole=F_IF)
    assert amplitude == pytest.approx(1e-6, rel=0.02)


def test_signed_quadrature_phase_and_swing_ratio():
    figures = post_iq_upconv.figures(*columns(q_lead_deg=90.7, q_gain=10**(0.03 / 20)))
    assert figures["phase_deg"] == pytest.approx(90.7, abs=1e-3)
    assert figures["swing_ratio_db"] == pytest.approx(0.03, abs=1e-4)
    lagging = post_iq_upconv.figures(*columns(q_lead_deg=-90.0))
    assert lagging["phase_deg"] == pytest.approx(-90.0, abs=1e-3)


def test_supply_tone_at_lo2():
    figures = post_iq_upconv.figures(*columns(supply_v=2e-6))
    assert figures["supply_lo2_uv"] == pytest.approx(2.0, rel=0.01)


# RUNNING

def test_missing_waveform_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "aldex.post_iq_upconv"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert result.returncode == 1
    assert "not found" in result.stderr
    assert "gain_db" not in result.stdout

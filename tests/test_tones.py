import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aldex import tones
from aldex.tones import TonePowers, WaveformError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

F_LO = 2.44e9
F_IF = 10e6
STEP = 10e-12
T_START = 100e-9
T_STOP = 200e-9


# HELPERS

def peak_volts(dbm):
    # 10 mV peak into 50 ohm is 1 uW, -30 dBm
    return 0.01 * 10 ** ((dbm + 30) / 20)


def waveform(tone_list, stop=T_STOP, step=STEP, offset=0.9, seed=1):
    time = np.arange(round(stop / step) + 1) * step
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(tone_list))
    value = np.full_like(time, offset)
    for (frequency, dbm), phase in zip(tone_list, phases):
        value += peak_volts(dbm) * np.cos(2 * np.pi * frequency * time + phase)
    return time, value


def mixer_output(usb_dbm, lsb_dbm, lo_dbm=-30.0, **options):
    return waveform([
        (F_LO + F_IF, usb_dbm),
        (F_LO - F_IF, lsb_dbm),
        (F_LO, lo_dbm),
        (2 * F_LO, -38.0),  # harmonic
        (F_IF, -45.0),  # IF feedthrough
    ], **options)


def write_wrdata(path, time, *columns, header=None):
    with open(path, "w") as file:
        if header:
            file.write(" ".join(f"{name:<15}" for name in header) + "\n")
        for index, moment in enumerate(time):
            file.write("".join(f" {moment:.8e}  {column[index]:.8e}" for column in columns) + " \n")
    return path


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines())
    return {name: float(number) for name, number in pairs}


def run_post(module, folder):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", module], cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=60)


# TONE POWERS

def test_dbm_reference_points():
    assert tones.dbm_from_amplitude(0.01) == pytest.approx(-30.0, abs=1e-9)
    assert tones.dbm_from_amplitude(0.02) == pytest.approx(-23.979, abs=1e-3)
    assert tones.dbm_from_amplitude(1.0) == pytest.approx(10.0, abs=1e-9)
    assert tones.dbm_from_amplitude(0.0) == -math.inf


@pytest.mark.parametrize("usb_dbm, lsb_dbm", [(-24.0, -27.0), (-27.0, -24.0)])
def test_sideband_powers(tmp_path, usb_dbm, lsb_dbm):
    time, value = mixer_output(usb_dbm, lsb_dbm)
    path = write_wrdata(tmp_path / "rfout.txt", time, value)

    powers = tones.sideband_powers(tones.read_wrdata(path), F_LO, F_IF, T_START, T_STOP)

    assert abs(powers.usb_dbm - usb_dbm) < 0.01
    assert abs(powers.lsb_dbm - lsb_dbm) < 0.01
    assert abs(powers.lo_dbm - -30.0) < 0.01


@pytest.mark.parametrize("usb_dbm, lsb_dbm", [(-24.0, -27.0), (-27.0, -24.0)])
def test_sideband_powers_lo_at_band_edge(tmp_path, usb_dbm, lsb_dbm):
    # 247.35 LO periods in the window: the LO is not coherent with it
    f_lo = 2.4735e9
    time, value = waveform([
        (f_lo + F_IF, usb_dbm),
        (f_lo - F_IF, lsb_dbm),
        (f_lo, -30.0),
        (2 * f_lo, -38.0),
    ], offset=0.9)
    path = write_wrdata(tmp_path / "rfout.txt", time, value)
    rfout = tones.read_wrdata(path)

    powers = tones.sideband_powers(rfout, f_lo, F_IF, T_START, T_STOP)
    swing = tones.tone_amplitude(rfout, f_lo, T_START, T_STOP, whole=F_IF)

    assert abs(powers.usb_dbm - usb_dbm) < 0.02
    assert abs(powers.lsb_dbm - lsb_dbm) < 0.02
    assert abs(powers.lo_dbm - -30.0) < 0.05
    assert swing == pytest.approx(peak_volts(-30.0), rel=0.01)
    with pytest.raises(WaveformError, match="not a whole number"):
        tones.tone_amplitude(rfout, f_lo, T_START, T_STOP)


@pytest.mark.parametrize("upper_dbm, lower_dbm", [(-58.0, -64.0), (-64.0, -58.0)])
def test_spur_rejection(tmp_path, upper_dbm, lower_dbm):
    time, value = waveform([
        (F_LO + F_IF, -24.0),
        (F_LO - F_IF, -26.0),
        (F_LO + 2 * F_IF, upper_dbm),
        (F_LO - 2 * F_IF, lower_dbm),
        (F_LO + 3 * F_IF, -40.0),  # third order, not counted
    ])
    path = write_wrdata(tmp_path / "rfout.txt", time, value)
    rfout = tones.read_wrdata(path)

    powers = tones.sideband_powers(rfout, F_LO, F_IF, T_START, T_STOP)
    spurs = tones.spur_powers(rfout, F_LO, F_IF, T_START, T_STOP)

    assert spurs[0] == pytest.approx(upper_dbm, abs=0.01)
    assert spurs[1] == pytest.approx(lower_dbm, abs=0.01)
    assert tones.spur_rejection(powers, spurs) == pytest.approx(-26.0 - -58.0, abs=0.01)


def test_spur_beyond_the_lo_is_refused(tmp_path):
    time, value = mixer_output(-24.0, -27.0)
    path = write_wrdata(tmp_path / "rfout.txt", time, value)

    with pytest.raises(WaveformError, match="spur offset"):
        tones.spur_powers(tones.read_wrdata(path), 1.5 * F_IF, F_IF, T_START, T_STOP)


def test_header_and_column_selection(tmp_path):
    time, rfout = mixer_output(-24.0, -27.0)
    _, gate_p = waveform([(F_LO, 0.0)], offset=1.2, seed=2)
    _, gate_n = waveform([(F_LO, -1.0)], offset=1.2, seed=3)
    header = ["time", "v(rfout)", "time", "v(lgp)", "time", "v(lgn)"]
    path = write_wrdata(tmp_path / "upconv.txt", time, rfout, gate_p, gate_n, header=header)

    powers = tones.sideband_powers(tones.read_wrdata(path, 0), F_LO, F_IF, T_START, T_STOP)
    swing_p = tones.tone_amplitude(tones.read_wrdata(path, 1), F_LO, T_START, T_STOP)
    swing_n = tones.tone_amplitude(tones.read_wrdata(path, 2), F_LO, T_START, T_STOP)

    assert abs(powers.usb_dbm - -24.0) < 0.01
    assert swing_p == pytest.approx(peak_volts(0.0), rel=1e-4)
    assert swing_n == pytest.approx(peak_volts(-1.0), rel=1e-4)


def test_step_that_is_not_a_round_decimal(tmp_path):
    step = 1 / (40 * F_LO)
    time, value = waveform([(F_LO, -40.0)], stop=1464 * step, step=step)
    path = write_wrdata(tmp_path / "lo.txt", time, value)

    amplitude = tones.tone_amplitude(tones.read_wrdata(path), F_LO, time[-1] - 20 / F_LO, time[-1])

    assert tones.dbm_from_amplitude(amplitude) == pytest.approx(-40.0, abs=0.01)


# CONVERSION GAIN

def test_conversion_gain_upper_stronger():
    gain = tones.conversion_gain(TonePowers(usb_dbm=-24.0, lsb_dbm=-27.0, lo_dbm=-30.0), -25.0)

    assert gain.usb_db == pytest.approx(1.0)
    assert gain.lsb_db == pytest.approx(-2.0)
    assert gain.gain_db == pytest.approx(-2.0)
    assert gain.sideband_delta_db == pytest.approx(3.0)


def test_conversion_gain_lower_stronger():
    gain = tones.conversion_gain(TonePowers(usb_dbm=-27.0, lsb_dbm=-24.0, lo_dbm=-30.0), -25.0)

    assert gain.usb_db == pytest.approx(-2.0)
    assert gain.lsb_db == pytest.approx(1.0)
    assert gain.gain_db == pytest.approx(-2.0)
    assert gain.sideband_delta_db == pytest.approx(-3.0)


def test_conversion_gain_needs_finite_input():
    with pytest.raises(WaveformError, match="not finite"):
        tones.conversion_gain(TonePowers(-24.0, -27.0, -30.0), math.nan)


# BAD WAVEFORMS

def test_truncated_file():
    with pytest.raises(WaveformError, match="line 7: 1 columns, expected 2"):
        tones.read_wrdata(CASES / "truncated.txt")


def test_garbled_file():
    with pytest.raises(WaveformError, match="line 4: '9.3170#415e-01' is not a number"):
        tones.read_wrdata(CASES / "garbled.txt")


def test_nan_value(tmp_path):
    time, value = mixer_output(-24.0, -27.0)
    value[5000] = math.nan
    path = write_wrdata(tmp_path / "rfout.txt", time, value)

    with pytest.raises(WaveformError, match="line 5001: 'nan' is not a finite number"):
        tones.read_wrdata(path)


def test_too_few_points(tmp_path):
    time, value = mixer_output(-24.0, -27.0, stop=100e-12)
    path = write_wrdata(tmp_path / "rfout.txt", time, value)

    with pytest.raises(WaveformError, match="11 time points, at least 32"):
        tones.read_wrdata(path)


def test_non_uniform_step(tmp_path):
    time, value = mixer_output(-24.0, -27.0)
    time[7000:] += 0.5 * STEP * np.linspace(0, 1, len(time) - 7000)
    path = write_wrdata(tmp_path / "rfout.txt", time, value)

    with pytest.raises(WaveformError, match="not uniform"):
        tones.read_wrdata(path)


@pytest.mark.parametrize("options, window, message", [
    ({"stop": 150e-9}, (T_START, T_STOP), "outside the data"),
    ({}, (T_START, 150e-9), "0.5 periods of 1e\\+07 Hz, not a whole number"),
    ({}, (T_START + 0.5 * STEP, T_STOP), "not on the 1e-11 s sample grid"),
    ({"step": 250e-12}, (T_START, T_STOP), "too coarse"),
])
def test_bad_window(tmp_path, options, window, message):
    time, value = mixer_output(-24.0, -27.0, **options)
    path = write_wrdata(tmp_path / "rfout.txt", time, value)

    with pytest.raises(WaveformError, match=message):
        tones.sideband_powers(tones.read_wrdata(path), F_LO, F_IF, *window)


def test_missing_file_and_column(tmp_path):
    with pytest.raises(WaveformError, match="not found"):
        tones.read_wrdata(tmp_path / "absent.txt")

    time, value = mixer_output(-24.0, -27.0)
    path = write_wrdata(tmp_path / "rfout.txt", time, value)
    with pytest.raises(WaveformError, match="value column 1 requested, the file has 1"):
        tones.read_wrdata(path, 1)


# POST SCRIPTS

def write_stages(path, time, usb_dbm):
    # IF pin 17.8 mV, IF gates 4x, primary 0.25x, secondary 0.75x, then RFOUT
    if_pin = peak_volts(-25.0)
    secondary_dbm = usb_dbm - 20 * math.log10(1.2)
    columns = [
        waveform([(F_IF, -25.0)], offset=0.3, seed=4)[1],
        waveform([(F_IF, -25.0 + 20 * math.log10(4))], offset=0.0, seed=5)[1],
        waveform([(F_LO + F_IF, secondary_dbm - 20 * math.log10(0.75))], offset=0.0, seed=6)[1],
        waveform([(F_LO + F_IF, secondary_dbm), (F_LO, -60.0)], offset=0.76, seed=7)[1],
    ]
    assert if_pin == pytest.approx(0.0178, abs=1e-4)
    return write_wrdata(path, time, *columns)


def run_upconv(folder, first_period_scale=1.0):
    time, rfout = mixer_output(-27.0, -24.0, lo_dbm=-52.0)
    rfout = np.where(time < T_START, first_period_scale * rfout, rfout)
    _, gate_p = waveform([(F_LO, -1.0)], offset=1.2, seed=2)
    _, gate_n = waveform([(F_LO, -2.0)], offset=1.2, seed=3)
    write_wrdata(folder / "upconv.txt", time, rfout, gate_p, gate_n)
    write_stages(folder / "stages.txt", time, -27.0)

    result = run_post("aldex.post_upconv", folder)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_post_upconv(tmp_path):
    printed = run_upconv(tmp_path)
    assert list(printed) == [
        "gain_db", "sideband_delta_db", "settle_db", "usb_db", "lsb_db",
        "lo_leak_dbm", "spur_2if_dbc", "lo_swing_p_v", "lo_swing_n_v",
        "stage_balun", "stage_core", "stage_transformer", "stage_buffer"]
    assert printed["settle_db"] == pytest.approx(0.0, abs=0.01)
    assert printed["gain_db"] == pytest.approx(-2.0, abs=0.01)
    assert printed["sideband_delta_db"] == pytest.approx(-3.0, abs=0.01)
    assert printed["usb_db"] == pytest.approx(-2.0, abs=0.01)
    assert printed["lsb_db"] == pytest.approx(1.0, abs=0.01)
    assert printed["lo_leak_dbm"] == pytest.approx(-52.0, abs=0.01)
    assert printed["lo_swing_p_v"] == pytest.approx(peak_volts(-1.0), abs=2e-4)
    assert printed["lo_swing_n_v"] == pytest.approx(peak_volts(-2.0), abs=2e-4)
    assert printed["stage_balun"] == pytest.approx(4.0, rel=1e-3)
    assert printed["stage_transformer"] == pytest.approx(0.75, rel=1e-3)
    assert printed["stage_buffer"] == pytest.approx(1.2, rel=1e-3)
    # 4 x 0.75 x 1.2 x core = gain of -27 dBm over -25 dBm
    core = 10 ** (-2.0 / 20) / (4.0 * 0.75 * 1.2)
    assert printed["stage_core"] == pytest.approx(core, rel=1e-3)


def test_post_upconv_missing_stages(tmp_path):
    time, rfout = mixer_output(-27.0, -24.0, lo_dbm=-52.0)
    write_wrdata(tmp_path / "upconv.txt", time, rfout, rfout, rfout)

    result = run_post("aldex.post_upconv", tmp_path)

    assert result.returncode != 0
    assert "stages.txt: waveform file not found" in result.stderr
    assert "gain_db" not in result.stdout


def test_post_upconv_settling(tmp_path):
    # half the output in the first IF period is 6.02 dB of settling
    printed = run_upconv(tmp_path, first_period_scale=0.5)
    assert printed["settle_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert printed["gain_db"] == pytest.approx(-2.0, abs=0.01)


def test_post_upconv_missing_file(tmp_path):
    result = run_post("aldex.post_upconv", tmp_path)

    assert result.returncode != 0
    assert "upconv.txt: waveform file not found" in result.stderr


def test_post_upconv_without_run_folder():
    result = run_post("aldex.post_upconv", None)

    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_post_lo_leak(tmp_path):
    # one IF period from 10 ns on the bench's grid, the sidebands unequal
    step = 1 / (40 * F_LO)
    time, rfout = waveform([
        (F_LO, -33.5),
        (F_LO + F_IF, -26.0),
        (F_LO - F_IF, -23.0),
        (2 * F_LO, -50.0),
    ], stop=110e-9, step=step)
    write_wrdata(tmp_path / "lo_leak.txt", time, rfout)

    result = run_post("aldex.post_lo_leak", tmp_path)

    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["lo_out_dbm"] == pytest.approx(-33.5, abs=0.01)
    assert printed["isolation_db"] == pytest.approx(33.5, abs=0.01)
    assert printed["gain_db"] == pytest.approx(-1.0, abs=0.01)


def test_post_lo_leak_short_run(tmp_path):
    # the 20 LO periods of a run with the IF at rest are not one IF period
    step = 1 / (40 * F_LO)
    time, rfout = waveform([(F_LO, -33.5)], stop=1464 * step, step=step)
    write_wrdata(tmp_path / "lo_leak.txt", time, rfout)

    result = run_post("aldex.post_lo_leak", tmp_path)

    assert result.returncode != 0
    assert "outside the data" in result.stderr
    assert "isolation_db" not in result.stdout


def test_post_lo_leak_missing_file(tmp_path):
    result = run_post("aldex.post_lo_leak", tmp_path)

    assert result.returncode != 0
    assert "lo_leak.txt: waveform file not found" in result.stderr

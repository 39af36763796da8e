import itertools
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aldex.compression import CompressionError, fit_compression

ROOT = Path(__file__).resolve().parents[1]
LEVELS = (-25.0, -15.0, -10.0)


# HELPERS

def compressed_gain(level_dbm, gain0_db, ip1db_dbm):
    c = (1 - 10 ** (-1 / 20)) / 10 ** (ip1db_dbm / 10)
    return gain0_db + 20 * math.log10(1 - c * 10 ** (level_dbm / 10))


def sweep(gain0_db, ip1db_dbm):
    return [(level, compressed_gain(level, gain0_db, ip1db_dbm)) for level in LEVELS]


# FIT

@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_known_compression_point(order):
    points = sweep(2.5, -12.0)

    fit = fit_compression([points[index] for index in order])

    assert not fit.lower_bound
    assert abs(fit.ip1db_dbm - -12.0) < 0.01
    assert fit.gain0_db == pytest.approx(2.5, abs=1e-3)
    assert fit.residual_db < 1e-6


def test_compression_point_beyond_sweep():
    fit = fit_compression(sweep(-1.0, -7.1))

    assert not fit.lower_bound
    assert abs(fit.ip1db_dbm - -7.1) < 0.01


@pytest.mark.parametrize("ip1db_dbm", [-6.9, -4.0])
def test_compression_point_far_beyond_sweep_gives_bound(ip1db_dbm):
    fit = fit_compression(sweep(-1.0, ip1db_dbm))

    assert fit.lower_bound
    assert fit.ip1db_dbm == -10.0


# typical corner at 2.44 GHz: the gain expands to -15 dBm, and the fit alone
# puts the 1 dB point near +7 dBm
TYPICAL = [(-25.0, 4.34), (-15.0, 4.70), (-10.0, 4.41)]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_gain_that_rises_and_falls_gives_bound(order):
    fit = fit_compression([TYPICAL[index] for index in order])

    assert fit.lower_bound
    assert fit.ip1db_dbm == -10.0


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0]])
def test_top_level_at_the_peak_gives_bound(order):
    # one low point in the middle fits a 1 dB point inside the sweep
    points = [(-25.0, 6.0), (-20.0, 6.0), (-15.0, 6.0), (-12.0, 2.0), (-10.0, 6.0)]

    fit = fit_compression([points[index] for index in order])

    assert fit.lower_bound
    assert fit.ip1db_dbm == -10.0


def test_compression_at_the_top_level():
    fit = fit_compression(sweep(0.0, -10.0))

    assert abs(fit.ip1db_dbm - -10.0) < 0.01
    assert compressed_gain(-10.0, 0.0, -10.0) == pytest.approx(-1.0)


@pytest.mark.parametrize("gains", [(1.2, 1.2, 1.2), (1.0, 1.3, 1.6)])
def test_no_compression_gives_bound(gains):
    fit = fit_compression(list(zip(LEVELS, gains)))

    assert fit.lower_bound
    assert fit.ip1db_dbm == -10.0


def test_residual_of_inconsistent_points():
    points = sweep(2.5, -12.0)
    points[1] = (points[1][0], points[1][1] + 0.1)

    fit = fit_compression(points)

    assert not fit.lower_bound
    assert fit.residual_db > 0.01


@pytest.mark.parametrize("points, message", [
    ([(-25.0, 1.0), (-15.0, 0.9)], "three .* points are needed, got 2"),
    ([(-25.0, 1.0), None, (-10.0, 0.5)], "point 2 is missing"),
    ([(-25.0, 1.0), (-15.0, None), (-10.0, 0.5)], "point 2 has no gain"),
    ([(None, 1.0), (-15.0, 0.9), (-10.0, 0.5)], "point 1 has no input level"),
    ([(-25.0, 1.0), (-15.0,), (-10.0, 0.5)], "point 2 is not an .* pair"),
    ([(-25.0, 1.0), (-15.0, math.nan), (-10.0, 0.5)], "point 2: gain nan is not finite"),
    ([(-25.0, 1.0), (-15.0, 0.9), (math.inf, 0.5)], "point 3: input level inf is not finite"),
    ([(-25.0, 1.0), (-15.0, 0.9), (-15.0, 0.5)], "input level -15.0 dBm appears twice"),
])
def test_bad_points(points, message):
    with pytest.raises(CompressionError, match=message):
        fit_compression(points)


# POST SCRIPT

def write_sweep_waveform(path, p_in_dbm, gain_db, delta_db, f_lo=2.44e9):
    # sidebands at the gain (lower) and the gain plus delta (upper), 10 mV LO
    step = 10e-12
    time = np.arange(20001) * step
    lower = 0.01 * 10 ** ((p_in_dbm + gain_db + 30) / 20)
    upper = lower * 10 ** (delta_db / 20)
    value = (0.9
             + upper * np.sin(2 * np.pi * (f_lo + 10e6) * time)
             + lower * np.sin(2 * np.pi * (f_lo - 10e6) * time + 1.0)
             + 0.01 * np.sin(2 * np.pi * f_lo * time + 2.0))
    np.savetxt(path, np.column_stack((time, value)), fmt=" %.8e ")


def run_post_p1db(folder, **environment):
    return subprocess.run(
        [sys.executable, "-m", "aldex.post_p1db"], cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder), **environment},
        capture_output=True, text=True, timeout=60)


def printed_figures(result):
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_post_p1db(tmp_path):
    for level in LEVELS:
        name = f"p1db_m{-level:.0f}.txt"
        write_sweep_waveform(tmp_path / name, level, compressed_gain(level, 1.5, -13.0), 0.4)

    printed = printed_figures(run_post_p1db(tmp_path))
    assert list(printed) == ["ip1db_dbm", "gain_m25_db", "gain_m15_db", "gain_m10_db", "ip1db_bound"]
    assert float(printed["ip1db_dbm"]) == pytest.approx(-13.0, abs=0.01)
    assert float(printed["gain_m15_db"]) == pytest.approx(compressed_gain(-15.0, 1.5, -13.0), abs=0.01)
    assert printed["ip1db_bound"] == "0"


def test_post_p1db_bound(tmp_path):
    for level, gain in TYPICAL:
        write_sweep_waveform(tmp_path / f"p1db_m{-level:.0f}.txt", level, gain, 0.4)

    printed = printed_figures(run_post_p1db(tmp_path))
    assert float(printed["ip1db_dbm"]) == -10.0
    assert float(printed["gain_m15_db"]) == pytest.approx(4.70, abs=0.01)
    assert printed["ip1db_bound"] == "1"


@pytest.mark.parametrize("f_lo", [2.41e9, 2.4735e9])
def test_post_p1db_band_ends(tmp_path, f_lo):
    for level in LEVELS:
        gain = compressed_gain(level, 1.5, -13.0)
        write_sweep_waveform(tmp_path / f"p1db_m{-level:.0f}.txt", level, gain, 0.4, f_lo)

    printed = printed_figures(run_post_p1db(tmp_path, SIGNOFF_F_LO=repr(f_lo)))
    assert float(printed["ip1db_dbm"]) == pytest.approx(-13.0, abs=0.01)
    assert float(printed["gain_m25_db"]) == pytest.approx(compressed_gain(-25.0, 1.5, -13.0), abs=0.01)


def test_post_p1db_garbled_lo(tmp_path):
    for level in LEVELS:
        write_sweep_waveform(tmp_path / f"p1db_m{-level:.0f}.txt", level, 1.5, 0.4)

    result = run_post_p1db(tmp_path, SIGNOFF_F_LO="2.44 GHz")

    assert result.returncode != 0
    assert "ip1db_dbm" not in result.stdout


def test_post_p1db_missing_file(tmp_path):
    result = run_post_p1db(tmp_path)

    assert result.returncode != 0
    assert "p1db_m25.txt: waveform file not found" in result.stderr

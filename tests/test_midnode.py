import subprocess
import sys
from pathlib import Path

import pytest

from aldex import midnode
from aldex.midnode import LogError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CORNERS = CASES / "midnode_corners.log"
SWEEP = CASES / "midnode_sweep.log"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "aldex.midnode", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


# KNOWN ANSWERS

def test_corner_rows():
    rows = midnode.corner_rows(midnode.read_runs(CORNERS))
    assert [row[:4] for row in rows] == [("tt", 0.25, 4.3343, 4.2887), ("ss_hot", 0.35, -2.0, -1.5)]
    assert rows[0][4] == pytest.approx(-0.0456)
    assert rows[1][4] == pytest.approx(0.5)


def test_series_resistance_for_q_8():
    # 2 pi 2.44 GHz 42 nH is 643.9 ohm
    assert midnode.series_resistance(42e-9) == pytest.approx(643.9 / 8, rel=1e-4)


def test_sweep_against_plain_run():
    plain = midnode.plain_gains(midnode.read_runs(CORNERS))
    rows = midnode.sweep_rows(midnode.read_runs(SWEEP), plain)
    assert [row[2] for row in rows] == [2.1e-8, 4.2e-8]
    assert rows[0][5] == pytest.approx(3.6045 - 4.3343)


def test_tables_printed():
    result = run(CORNERS, SWEEP)
    assert result.returncode == 0, result.stderr
    assert "| tt | 0.25 | 4.33 | 4.29 | -0.05 |" in result.stdout
    assert "| tt | 0.25 | 42.0 | 80.5 | 4.29 | -0.05 |" in result.stdout


# BROKEN INPUT

def test_failed_run_is_refused(tmp_path):
    log = tmp_path / "corners.log"
    log.write_text(CORNERS.read_text() + "midnode ff_cold if_cm=0.25: ngspice: ERROR: fatal error in "
                   "ngspice, exit(1); see run.log\n")
    with pytest.raises(LogError, match="not a finished run"):
        midnode.read_runs(log)


def test_run_without_partner_is_refused(tmp_path):
    log = tmp_path / "corners.log"
    log.write_text("midnode ff_cold if_cm=0.25: gain_db=1.0\n")
    with pytest.raises(LogError, match="no upconv run at ff_cold"):
        midnode.corner_rows(midnode.read_runs(log))


def test_run_without_gain_is_refused(tmp_path):
    log = tmp_path / "corners.log"
    log.write_text("upconv tt if_cm=0.25: power_mw=28.6\nmidnode tt if_cm=0.25: power_mw=28.6\n")
    with pytest.raises(LogError, match="no gain_db"):
        midnode.corner_rows(midnode.read_runs(log))


@pytest.mark.parametrize("text", ["", "Not a sign-off.\n", "gain_db = 4.3\n"])
def test_log_without_runs_fails(tmp_path, text):
    log = tmp_path / "corners.log"
    log.write_text(text)
    result = run(log, SWEEP)
    assert result.returncode == 1
    assert "no runs" in result.stderr


def test_missing_log_fails(tmp_path):
    result = run(tmp_path / "absent.log", SWEEP)
    assert result.returncode == 1
    assert "absent.log" in result.stderr

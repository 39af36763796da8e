import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aldex import post_divider
from aldex.tones import WaveformError

ROOT = Path(__file__).resolve().parents[1]
STOP = 20e-9


# HELPERS

def time_axis(f_lo2):
    step = 1 / (40 * f_lo2)
    return np.arange(round(STOP / step) + 1) * step


def divider_columns(time, f_out, q_lead_deg=90.0, swing=0.35, gate=0.12):
    """I and Q outputs as limited sines, and the four upper gates, with Q leading I."""
    lead = np.radians(q_lead_deg)
    phase = 2 * np.pi * f_out * time
    i_out = swing * np.tanh(4 * np.cos(phase)) / np.tanh(4)
    q_out = swing * np.tanh(4 * np.cos(phase + lead)) / np.tanh(4)
    columns = [i_out, q_out]
    for offset in (0.0, lead):
        columns.append(0.9 + gate * np.cos(phase + offset + 0.3))
        columns.append(0.9 - gate * np.cos(phase + offset + 0.3))
    return columns


def write_wrdata(path, time, columns):
    with open(path, "w") as file:
        for index, moment in enumerate(time):
            file.write("".join(f" {moment:.10e}  {column[index]:.10e}" for column in columns) + " \n")
    return path


def write_run(folder, free_run_hz=2.9e9, skip=()):
    for name, f_lo2, _ in post_divider.CASES:
        if name not in skip:
            time = time_axis(f_lo2)
            write_wrdata(folder / name, time, divider_columns(time, f_lo2 / 2))
    if post_divider.FREE_RUN not in skip:
        time = time_axis(5.2e9)
        write_wrdata(folder / post_divider.FREE_RUN, time, divider_columns(time, free_run_hz)[:2])


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "aldex.post_divider"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines())
    return {name: float(number) for name, number in pairs}


# MEASUREMENTS

def test_driven_case_divides_by_two_with_q_leading(tmp_path):
    time = time_axis(4.6e9)
    path = write_wrdata(tmp_path / "case.txt", time, divider_columns(time, 2.3e9))
    result = post_divider.driven_case(path, 4.6e9)
    assert result["ratio"] == pytest.approx(2.0, abs=1e-4)
    assert result["ratio_q"] == pytest.approx(2.0, abs=1e-4)
    assert result["phase_deg"] == pytest.approx(90.0, abs=0.01)
    assert result["swing_v"] == pytest.approx(0.35, rel=1e-3)
    assert result["gate_swing_v"] == pytest.approx(0.12, rel=1e-3)


def test_crossed_q_reads_negative(tmp_path):
    time = time_axis(5.2e9)
    path = write_wrdata(tmp_path / "case.txt", time, divider_columns(time, 2.6e9, q_lead_deg=-90.0))
    assert post_divider.driven_case(path, 5.2e9)["phase_deg"] == pytest.approx(-90.0, abs=0.01)


def test_wrong_ratio_is_reported(tmp_path):
    time = time_axis(4.6e9)
    path = write_wrdata(tmp_path / "case.txt", time, divider_columns(time, 4.6e9 / 3))
    assert post_divider.driven_case(path, 4.6e9)["ratio"] == pytest.approx(3.0, abs=1e-3)


def test_still_output_fails(tmp_path):
    time = time_axis(4.6e9)
    columns = [np.full_like(time, 1e-3) for _ in range(6)]
    path = write_wrdata(tmp_path / "case.txt", time, columns)
    with pytest.raises(WaveformError, match="does not toggle"):
        post_divider.driven_case(path, 4.6e9)


def test_free_run_is_input_referred(tmp_path):
    time = time_axis(5.2e9)
    path = write_wrdata(tmp_path / "free.txt", time, divider_columns(time, 2.9e9)[:2])
    assert post_divider.free_run_ghz(path) == pytest.approx(5.8, abs=1e-3)


def test_phase_wraps_to_half_open_range():
    assert post_divider.phase_difference_deg(1j, 1) == pytest.approx(90.0)
    assert post_divider.phase_difference_deg(-1, 1) == pytest.approx(180.0)
    assert post_divider.phase_difference_deg(-1j, 1j) == pytest.approx(180.0)


# SCRIPT

def test_script_prints_overall_figures(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ratio_min"] == pytest.approx(2.0, abs=1e-4)
    assert values["ratio_max"] == pytest.approx(2.0, abs=1e-4)
    assert values["phase_min_deg"] == pytest.approx(90.0, abs=0.01)
    assert values["free_run_ghz"] == pytest.approx(5.8, abs=1e-3)


@pytest.mark.parametrize("missing", [post_divider.CASES[2][0], post_divider.FREE_RUN])
def test_script_fails_on_a_missing_waveform(tmp_path, missing):
    write_run(tmp_path, skip=(missing,))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not found" in result.stderr


def test_script_fails_on_a_cut_file(tmp_path):
    write_run(tmp_path)
    path = tmp_path / post_divider.CASES[0][0]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].split()[0]]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from aldex.oplog import OperatingPointError, check_operating_point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_post(folder):
    return subprocess.run(
        [sys.executable, "-m", "aldex.oplog"], cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True, text=True, timeout=60)


def test_gmin_stepping_is_an_operating_point():
    check_operating_point(CASES / "op_gmin.log")


@pytest.mark.parametrize("name, message", [
    ("op_transient.log", "line 16: the operating point came from a transient run"),
    ("op_cut.log", "no operating point finished"),
    ("garbled.txt", "no operating point finished"),
    ("missing.log", "ngspice log not found"),
])
def test_refused_logs(name, message):
    with pytest.raises(OperatingPointError, match=message):
        check_operating_point(CASES / name)


def test_post_passes_a_real_operating_point(tmp_path):
    shutil.copy(CASES / "op_gmin.log", tmp_path / "run.log")

    result = run_post(tmp_path)

    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["op_transient.log", None])
def test_post_fails(tmp_path, name):
    if name:
        shutil.copy(CASES / name, tmp_path / "run.log")

    result = run_post(tmp_path)

    assert result.returncode != 0
    assert result.stderr.startswith("oplog: ")

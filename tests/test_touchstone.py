import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from aldex import touchstone
from aldex.touchstone import TouchstoneError

CASES = Path(__file__).resolve().parent / "cases"

# Tee in sp_tee.txt: 25 ohm from port 1, 1 nF with 50 ohm to ground, 10 ohm to port 2
SERIES_1_OHM = 25.0
SERIES_2_OHM = 10.0
SHUNT_OHM = 50.0
SHUNT_F = 1e-9


# HELPERS

def tee_sparameters(frequency):
    shunt = 1 / (1 / SHUNT_OHM + 2j * np.pi * frequency * SHUNT_F)
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for index, z_shunt in enumerate(shunt):
        z = np.array([[SERIES_1_OHM + z_shunt, z_shunt], [z_shunt, SERIES_2_OHM + z_shunt]])
        s[index] = (z - 50 * np.eye(2)) @ np.linalg.inv(z + 50 * np.eye(2))
    return s


def write_wrdata(path, frequency, s, names=None):
    """S-parameters as ngspice's wrdata writes them with wr_vecnames and wr_singlescale."""
    ports = s.shape[1]
    keys = [(i, j) for j in range(ports) for i in range(ports)]
    names = names or [f"S_{i + 1}_{j + 1}" for i, j in keys]
    with open(path, "w") as file:
        file.write(" frequency " + " ".join(f"{name} {name}" for name in names) + "\n")
        for index, f in enumerate(frequency):
            values = [f] + [part for i, j in keys for part in (s[index, i, j].real, s[index, i, j].imag)]
            file.write("".join(f" {value:.9e}" for value in values) + " \n")
    return path


def one_way_network(count=4):
    """A 2-port with every entry distinct, so a transposed or swapped entry shows."""
    frequency = np.linspace(1e6, 4e6, count)
    s = np.empty((count, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.1 + 0.2j
    s[:, 1, 0] = 2.0 - 0.5j  # forward gain
    s[:, 0, 1] = 0.01 + 0.02j  # reverse isolation
    s[:, 1, 1] = -0.3 + 0.05j
    s *= np.exp(-1j * frequency / 4e6)[:, None, None]
    return frequency, s


def make_run(root, bench, folder, source):
    run = Path(root) / "spec" / bench / folder
    run.mkdir(parents=True)
    shutil.copy(source, run / touchstone.VIEWS[bench][0])
    return run


# READING

def test_ngspice_tee_matches_its_known_matrix():
    frequency, s = touchstone.read_sparameters(CASES / "sp_tee.txt", 2)
    assert np.allclose(frequency, np.linspace(1e6, 100e6, 5))
    assert np.allclose(s, tee_sparameters(frequency), atol=1e-7)
    assert not np.allclose(s[:, 0, 0], s[:, 1, 1])


def test_entries_land_in_their_places(tmp_path):
    frequency, s = one_way_network()
    read_frequency, read_s = touchstone.read_sparameters(write_wrdata(tmp_path / "sp.txt", frequency, s), 2)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(read_s, s, rtol=1e-8)
    assert abs(read_s[0, 1, 0]) > 50 * abs(read_s[0, 0, 1])


def test_columns_in_another_order(tmp_path):
    frequency, s = one_way_network()
    path = tmp_path / "sp.txt"
    with open(path, "w") as file:
        file.write(" frequency S_2_2 S_2_2 S_1_2 S_1_2 S_2_1 S_2_1 S_1_1 S_1_1\n")
        for index, f in enumerate(frequency):
            values = [f] + [part for i, j in ((1, 1), (0, 1), (1, 0), (0, 0))
                            for part in (s[index, i, j].real, s[index, i, j].imag)]
            file.write(" ".join(f"{value:.9e}" for value in values) + "\n")
    assert np.allclose(touchstone.read_sparameters(path, 2)[1], s)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TouchstoneError, match="not found"):
        touchstone.read_sparameters(tmp_path / "absent.txt", 2)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text((CASES / "sp_tee.txt").read_text().replace("4.37535166e-01", "4.37535#66e-01", 1))
    with pytest.raises(TouchstoneError, match=r"line 2: '4.37535#66e-01' is not a number"):
        touchstone.read_sparameters(path, 2)


def test_cut_short_fails(tmp_path):
    lines = (CASES / "sp_tee.txt").read_text().splitlines()
    path = tmp_path / "sp.txt"
    path.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:5])]) + "\n")
    with pytest.raises(TouchstoneError, match="line 6: 5 columns, expected 9"):
        touchstone.read_sparameters(path, 2)


def test_no_header_fails(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text("\n".join((CASES / "sp_tee.txt").read_text().splitlines()[1:]) + "\n")
    with pytest.raises(TouchstoneError, match="no 'frequency' header"):
        touchstone.read_sparameters(path, 2)


def test_missing_entry_fails(tmp_path):
    frequency, s = one_way_network()
    path = write_wrdata(tmp_path / "sp.txt", frequency, s, names=["S_1_1", "S_2_1", "S_1_2", "S_1_2"])
    with pytest.raises(TouchstoneError, match="appears twice"):
        touchstone.read_sparameters(path, 2)
    path = write_wrdata(tmp_path / "sp.txt", frequency, s[:, :1, :1])
    with pytest.raises(TouchstoneError, match="S_1_2, S_2_1, S_2_2 missing"):
        touchstone.read_sparameters(path, 2)


def test_real_columns_fail(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text(" frequency db11\n 1e6 -20\n 2e6 -21\n")
    with pytest.raises(TouchstoneError, match="real and an imaginary column"):
        touchstone.read_sparameters(path, 1)


# CONVERSION

def test_run_folders_become_touchstone_files(tmp_path, capsys):
    runs = tmp_path / "runs"
    make_run(runs, "sp_if", "ss_hot_if_cm_0.35", CASES / "sp_tee.txt")
    frequency, s = one_way_network()
    one_port = write_wrdata(tmp_path / "one.txt", frequency, s[:, :1, :1])
    make_run(runs, "sp_rf", "ff_cold_if_cm_0.25", one_port)

    assert touchstone.main(["touchstone", str(runs), str(tmp_path / "out")]) == 0
    two_port = tmp_path / "out" / "if_input_ss_hot_if_cm_0.35.s2p"
    network = skrf.Network(str(two_port))
    assert np.allclose(network.f, np.linspace(1e6, 100e6, 5))
    assert np.allclose(network.s, tee_sparameters(network.f), atol=1e-7)
    assert np.allclose(network.z0, 50)
    first = two_port.read_text().splitlines()[0]
    assert first.startswith("!") and "aldex/touchstone.py" in first
    assert "bench sp_if" in first and "corner ss_hot" in first and "if_cm 0.35 V" in first

    network = skrf.Network(str(tmp_path / "out" / "rf_output_ff_cold_if_cm_0.25.s1p"))
    assert np.allclose(network.s[:, 0, 0], s[:, 0, 0], rtol=1e-8)
    assert "if_input_ss_hot_if_cm_0.35.s2p" in capsys.readouterr().out


def test_transposed_matrix_survives_touchstone(tmp_path):
    frequency, s = one_way_network()
    path = touchstone.write_touchstone(tmp_path, "one_way", frequency, s, "test")
    assert np.allclose(skrf.Network(str(path)).s, s, rtol=1e-8)


def test_folder_without_common_mode_fails(tmp_path):
    run = make_run(tmp_path, "sp_if", "tt", CASES / "sp_tee.txt")
    with pytest.raises(TouchstoneError, match="no corner and if_cm"):
        touchstone.convert_run("sp_if", run, tmp_path / "out")


def test_missing_bench_runs_fail(tmp_path, capsys):
    make_run(tmp_path, "sp_if", "tt_if_cm_0.25", CASES / "sp_tee.txt")
    assert touchstone.main(["touchstone", str(tmp_path), str(tmp_path / "out")]) == 1
    assert "no runs of sp_rf" in capsys.readouterr().err


def test_garbled_run_fails_whole_conversion(tmp_path, capsys):
    make_run(tmp_path, "sp_if", "tt_if_cm_0.25", CASES / "garbled.txt")
    assert touchstone.main(["touchstone", str(tmp_path), str(tmp_path / "out")]) == 1
    assert "touchstone:" in capsys.readouterr().err

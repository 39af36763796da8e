import math
from pathlib import Path

import numpy as np
import pytest

from aldex import plots, tones
from aldex.plots import PlotError

CASES = Path(__file__).resolve().parent / "cases"
F_LO = 2.44e9
F_IF = 10e6
STEP = 1 / (40 * F_LO)


# HELPERS

def write_post(folder, **figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value:.4f}\n" for name, value in figures.items()))


def write_model(path, rows, header="pin_dbm,one_tone_dbm,fund_dbm,im3_dbm"):
    path.write_text(header + "\n" + "".join(",".join(str(value) for value in row) + "\n" for row in rows))
    return path


def peak_volts(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


# POST.LOG

def test_known_post_log():
    figures = plots.read_figures(CASES / "upconv_post.log", "usb_db", "lsb_db")
    assert figures["usb_db"] == 4.4046
    assert figures["lsb_db"] == 4.3343
    assert figures["lo_leak_dbm"] == -54.0407
    assert len(figures) == 13


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(PlotError, match="not found"):
        plots.read_figures(tmp_path / "post.log")


@pytest.mark.parametrize("line, message", [
    ("usb_db = 4.4o46", r"line 2: '4.4o46' is not a number"),
    ("usb_db 4.4046", r"line 2: 'usb_db 4.4046' is not 'name = number'"),
    ("usb_db = nan", r"line 2: 'nan' is not a finite number"),
    ("gain_db = 4.0", r"line 2: gain_db is printed twice"),
])
def test_garbled_post_log_fails(tmp_path, line, message):
    path = tmp_path / "post.log"
    path.write_text(f"gain_db = 4.3343\n{line}\nlsb_db = 4.3343\n")
    with pytest.raises(PlotError, match=message):
        plots.read_figures(path)


def test_missing_figure_fails():
    with pytest.raises(PlotError, match="no isolation_db"):
        plots.read_figures(CASES / "upconv_post.log", "usb_db", "isolation_db")


# MODEL CURVES AND SWEEPS

def test_model_curves(tmp_path):
    rows = [(-30, -26.1, -26, -90), (-20, -16.1, -16, -60), (-10, -6.7, -6.5, -31), (-5, "", -1.9, -16),
            (-4, "", "", "")]
    pin, one_tone, fund, im3 = plots.read_model_curves(write_model(tmp_path / "model_curves.csv", rows))
    assert list(pin) == [-30, -20, -10, -5, -4]
    assert list(one_tone[:3]) == [-26.1, -16.1, -6.7]
    assert math.isnan(one_tone[3])
    assert list(fund[:4]) == [-26, -16, -6.5, -1.9]
    assert list(im3[:4]) == [-90, -60, -31, -16]
    assert math.isnan(fund[4]) and math.isnan(im3[4])


def test_missing_model_curves_fail(tmp_path):
    with pytest.raises(PlotError, match="model curves not found"):
        plots.read_model_curves(tmp_path / "model_curves.csv")


@pytest.mark.parametrize("header, rows, message", [
    ("pin_dbm,one_tone_dbm,im3_dbm,fund_dbm", [(-30, -26, -90, -26)] * 3, "header must be"),
    (None, [(-30, -26, -26, -90), (-20, -16, -16), (-10, -6, -6, -30)], "line 3: 3 columns"),
    (None, [(-20, -16, -16, -60), (-30, -26, -26, -90), (-10, -6, -6, -30)], "must rise"),
    (None, [(-30, -26, -26, -90), (-20, -16, -16, -60)], "at least 3"),
    (None, [(-30, -26, -26, -90), (-20, "", -16, -60), (-10, "", -6, -30)], "fewer than 3 values of one_tone_dbm"),
    (None, [(-30, -26, -26, -90), (-20, -16, -16, -60), (-10, -6, -6, -30), (-5, -1, -1, "")], "same row"),
])
def test_bad_model_curves_fail(tmp_path, header, rows, message):
    path = write_model(tmp_path / "model_curves.csv", rows, *([header] if header else []))
    with pytest.raises(PlotError, match=message):
        plots.read_model_curves(path)


def test_garbled_model_value_fails(tmp_path):
    path = tmp_path / "model_curves.csv"
    path.write_text("pin_dbm,one_tone_dbm,fund_dbm,im3_dbm\n-30,-26,-26,-90\n-20,-16,-1x,-60\n-10,-6,-6,-30\n")
    with pytest.raises(PlotError, match=r"line 3: '-1x' is not a number"):
        plots.read_model_curves(path)


def test_sweep(tmp_path):
    path = tmp_path / "balun_ifp.txt"
    path.write_text(" 1e3 0.01 1e3 -0.2 1e3 52.7\n 1e4 0.02 1e4 -0.3 1e4 52.6\n")
    frequency, values = plots.read_sweep(path, 3)
    assert list(frequency) == [1e3, 1e4]
    assert values.tolist() == [[0.01, -0.2, 52.7], [0.02, -0.3, 52.6]]


@pytest.mark.parametrize("text, message", [
    (" 1e3 0.01 1e3 -0.2\n 1e4 0.02 1e4\n", "line 2: 3 columns, expected 4"),
    (" 1e3 0.01 1e3 -0.2\n 1e4 0.02 2e4 -0.3\n", "line 2: the curves' frequencies differ"),
    (" 1e3 0.01 1e3 -0.2\n 1e4 0.0?2 1e4 -0.3\n", "line 2: '0.0\\?2' is not a number"),
    (" 1e4 0.01 1e4 -0.2\n 1e3 0.02 1e3 -0.3\n", "positive and rising"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "balun_ifp.txt"
    path.write_text(text)
    with pytest.raises(PlotError, match=message):
        plots.read_sweep(path, 2)


def test_limits_from_the_specification_file():
    assert plots.read_limit("lo_isolation") == (25, None)
    assert plots.read_limit("conversion_gain") == (-6, None)
    assert plots.read_limit("balun_phase_error_10m") == (-5, 5)
    with pytest.raises(PlotError, match="0 rows named lo_isolation_typo"):
        plots.read_limit("lo_isolation_typo")


# FIGURES FROM THE DATA

@pytest.mark.parametrize("iip3", [-2.0, 3.5])
def test_intercept_of_known_curves(iip3):
    pin = np.arange(-40.0, -4.0)
    gain = 4.3
    fund = pin + gain - 0.2 * 10 ** ((pin + 10) / 10)  # compression above the fitted span
    im3 = 3 * pin + gain - 2 * iip3
    fund_offset, im3_offset, found = plots.intercept_lines(pin, fund, im3)
    assert found == pytest.approx(iip3, abs=1e-3)
    assert fund_offset == pytest.approx(gain, abs=1e-3)
    assert im3_offset == pytest.approx(gain - 2 * iip3, abs=1e-3)


def test_band_gains_keep_each_sideband_at_its_frequency(tmp_path):
    upconv = tmp_path / "spec" / "upconv"
    write_post(upconv / "tt_f_lo_2410000000.0_if_cm_0.25", usb_db=4.1, lsb_db=3.9)
    write_post(upconv / "tt_if_cm_0.25", usb_db=4.4, lsb_db=4.3)
    write_post(upconv / "tt_f_lo_2473500000.0_if_cm_0.25", usb_db=4.2, lsb_db=4.6)
    write_post(upconv / "tt_f_lo_2410000000.0_if_cm_0.35", usb_db=9.0, lsb_db=9.0)
    points = plots.band_gains(tmp_path, "tt")
    assert [round(f / 1e6, 1) for f, _ in points] == [2400.0, 2420.0, 2430.0, 2450.0, 2463.5, 2483.5]
    assert [gain for _, gain in points] == [3.9, 4.1, 4.3, 4.4, 4.6, 4.2]


def test_band_without_an_lo_fails(tmp_path):
    upconv = tmp_path / "spec" / "upconv"
    write_post(upconv / "tt_if_cm_0.25", usb_db=4.4, lsb_db=4.3)
    write_post(upconv / "tt_f_lo_2473500000.0_if_cm_0.25", usb_db=4.2, lsb_db=4.6)
    with pytest.raises(PlotError, match="no run of tt with the LO at 2.4100 GHz"):
        plots.band_gains(tmp_path, "tt")


def test_isolation_samples_in_order(tmp_path):
    lo_leak = tmp_path / "spec" / "lo_leak"
    for sample in (10, 2, 1):
        write_post(lo_leak / f"ss_hot_if_cm_0.35_sample_{sample}", isolation_db=40.0 + sample)
    write_post(lo_leak / "ss_hot_if_cm_0.25_sample_3", isolation_db=30.0)
    found = plots.sample_folders(tmp_path, "ss_hot", "0.35")
    assert [sample for sample, _ in found] == [1, 2, 10]
    with pytest.raises(PlotError, match="no samples of tt"):
        plots.sample_folders(tmp_path, "tt", "0.35")


def test_spectrum_of_known_tones(tmp_path):
    time = np.arange(round(200e-9 / STEP) + 1) * STEP
    value = (0.9 + peak_volts(-20.0) * np.cos(2 * np.pi * (F_LO + F_IF) * time + 0.3)
             + peak_volts(-23.0) * np.cos(2 * np.pi * (F_LO - F_IF) * time + 1.1)
             + peak_volts(-50.0) * np.cos(2 * np.pi * F_LO * time))
    path = tmp_path / "upconv.txt"
    path.write_text("".join(f" {t:.12e} {v:.12e}\n" for t, v in zip(time, value)))
    frequency, power = plots.spectrum(tones.read_wrdata(path), 2.3e9, 2.6e9)
    assert len(frequency) == 31
    by_frequency = dict(zip(np.round(frequency / 1e6), power))
    assert by_frequency[2450] == pytest.approx(-20.0, abs=0.01)
    assert by_frequency[2430] == pytest.approx(-23.0, abs=0.01)
    assert by_frequency[2440] == pytest.approx(-50.0, abs=0.01)
    assert by_frequency[2420] < -100


def test_run_without_spec_folder_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path), str(tmp_path / "out")]) == 1
    assert "no spec folder" in capsys.readouterr().err


def test_missing_model_run_fails_its_plot_only(tmp_path, capsys):
    write_post(tmp_path / "spec" / "p1db" / "tt_if_cm_0.25", ip1db_dbm=6.1, ip1db_bound=0,
               gain_m25_db=4.3, gain_m15_db=4.7, gain_m10_db=4.4)
    with pytest.raises(PlotError, match="model_curves.csv: model curves not found"):
        plots.plot_compression(tmp_path, tmp_path, {"p1db": []}, None)

import pytest

from aldex import iq_plots
from aldex.plots import PlotError


def write_sample(run, name, suppression, carrier):
    folder = run / "spec" / "iq_upconv" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"sideband_suppression_db = {suppression}\ncarrier_dbc = {carrier}\n")


def test_samples_in_sample_order(tmp_path):
    for sample in (10, 2, 1):
        write_sample(tmp_path, f"ss_cold_plo2_-6_sample_{sample}", 30 + sample, 15 + sample)
    write_sample(tmp_path, "ss_cold_if_cm_0.25", 60, 50)
    assert iq_plots.mismatch_samples(tmp_path) == [(1, 31.0, 16.0), (2, 32.0, 17.0), (10, 40.0, 25.0)]


def test_no_samples_fails(tmp_path):
    write_sample(tmp_path, "tt", 60, 50)
    with pytest.raises(PlotError, match="no mismatch samples"):
        iq_plots.mismatch_samples(tmp_path)


def test_a_sample_without_its_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "iq_upconv" / "ss_cold_plo2_-6_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("sideband_suppression_db = 40\n")
    with pytest.raises(PlotError):
        iq_plots.mismatch_samples(tmp_path)

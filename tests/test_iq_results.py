import pytest

from aldex import iq_results

UPCONV = ("gain_db = {gain}\nsideband_suppression_db = {suppression}\ncarrier_dbc = 50.0\nlo2_dbc = 80.0\n"
          "phase_deg = 90.01\nswing_ratio_db = 0.001\npower_mw = {power}\n")
DIVIDER = "ratio_min = 2.0000\nratio_max = 2.0000\nfree_run_ghz = {free_run}\n"


def write_run(folder, bench, name, text):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    (run / "run.log").write_text("Note: some ngspice chatter\n")
    (run / "post.log").write_text(text)


@pytest.fixture
def pair_run(tmp_path):
    for corner, gain in (("tt", 0.2), ("ss_cold", -0.1), ("ss_hot", -4.5), ("ff_cold", 4.1)):
        for place in ("_if_cm_0.25", "_if_cm_0.35", "_f_lo2_4820000000.0_if_cm_0.25"):
            write_run(tmp_path, "iq_upconv", corner + place,
                      UPCONV.format(gain=gain + len(place) / 100, suppression=60.0, power=50.0 + len(place)))
        write_run(tmp_path, "divider", corner, DIVIDER.format(free_run=6.1))
    for sample in range(1, 4):
        write_run(tmp_path, "iq_upconv", f"ss_cold_plo2_-6.0_sample_{sample}",
                  UPCONV.format(gain=0.0, suppression=34.0 + sample, power=49.0))
    return tmp_path


def test_corner_table_takes_the_worst_of_each_corner(pair_run):
    table = iq_results.corner_table(pair_run)
    tt = next(line for line in table.splitlines() if line.startswith("| tt |"))
    assert "| 0.31 to 0.50 |" in tt
    assert "| 60.0 |" in tt
    assert "| 6.10 |" in tt
    # The power is the band centre's, so the run at 4.82 GHz is left out
    assert "| 61.0 to 61.0 |" not in tt and "| 61.0 |" in tt


def test_samples_stay_out_of_the_corner_table(pair_run):
    ss_cold = next(line for line in iq_results.corner_table(pair_run).splitlines() if line.startswith("| ss_cold |"))
    assert "| 60.0 |" in ss_cold


def test_mismatch_table_gives_the_least_sample(pair_run):
    table = iq_results.mismatch_table(pair_run)
    assert "| ss_cold | 3 | 35.0 |" in table
    assert "| tt |" not in table


def test_a_corner_without_runs_fails(pair_run):
    for run in (pair_run / "spec" / "divider" / "ff_cold").iterdir():
        run.unlink()
    (pair_run / "spec" / "divider" / "ff_cold").rmdir()
    with pytest.raises(SystemExit, match="ff_cold"):
        iq_results.corner_table(pair_run)


def test_a_missing_figure_fails(pair_run):
    (pair_run / "spec" / "iq_upconv" / "tt_if_cm_0.25" / "post.log").write_text("gain_db = 0.1\n")
    with pytest.raises(SystemExit, match="sideband_suppression_db"):
        iq_results.corner_table(pair_run)


def test_rst_table_keeps_every_cell():
    table = iq_results.rst_table("| A | B |\n|---|---|\n| 1 | 2 to 3 |")
    assert table.splitlines()[3:] == ["   * - A", "     - B", "   * - 1", "     - 2 to 3"]

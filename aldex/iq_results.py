import re
import sys
from pathlib import Path

from aldex.results import DATASHEET, replace_block, results_table, run_figures, spec_run

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SAMPLE = re.compile(r"_sample_\d+$")


def bench_figures(run_folder, bench):
    """Each run folder of a bench with the figures of its deck and post script."""
    folders = sorted((run_folder / "spec" / bench).iterdir()) if (run_folder / "spec" / bench).is_dir() else []
    if not folders:
        raise SystemExit(f"{run_folder}: no {bench} runs")
    runs = {}
    for folder in folders:
        figures = run_figures(folder, "run.log")
        if (folder / "post.log").exists():
            figures.update(run_figures(folder, "post.log"))
        runs[folder.name] = figures
    return runs


def at_corner(runs, corner, samples=False, band_centre=False):
    """Figures of the runs at one corner: the mismatch samples, or the runs at LO2's nominal 0 dBm."""
    chosen = []
    for name, figures in runs.items():
        if not (name == corner or name.startswith(corner + "_")) or bool(SAMPLE.search(name)) != samples:
            continue
        if not samples and "plo2" in name or band_centre and "f_lo2" in name:
            continue
        chosen.append(figures)
    return chosen


def values_of(runs, figure):
    values = [figures[figure] for figures in runs if figure in figures]
    if len(values) != len(runs):
        raise SystemExit(f"a run has no {figure}")
    return values


def span(runs, figure, digits=2):
    values = values_of(runs, figure)
    low, high = min(values), max(values)
    return f"{low:.{digits}f}" if low == high else f"{low:.{digits}f} to {high:.{digits}f}"


def least(runs, figure, digits=1):
    values = values_of(runs, figure)
    return f"{min(values):.{digits}f}"


def ratio_span(dividers):
    low, high = min(values_of(dividers, "ratio_min")), max(values_of(dividers, "ratio_max"))
    return f"{low:.4f}" if f"{low:.4f}" == f"{high:.4f}" else f"{low:.4f} to {high:.4f}"


def corner_table(run_folder):
    upconv = bench_figures(run_folder, "iq_upconv")
    divider = bench_figures(run_folder, "divider")
    lines = ["| Corner | Gain (dB) | Sideband suppression (dB) | Carrier (dBc) | LO2 (dBc) | Q minus I (deg) "
             "| Divides 4.6 to 5.2 GHz, -6 and +3 dBm (ratio) | Free-running, input-referred (GHz) | Power (mW) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        runs = at_corner(upconv, corner)
        dividers = at_corner(divider, corner)
        if not runs or not dividers:
            raise SystemExit(f"{run_folder}: no iq_upconv or divider run at {corner}")
        centre = at_corner(upconv, corner, band_centre=True)
        lines.append(
            f"| {corner} | {span(runs, 'gain_db')} | {least(runs, 'sideband_suppression_db')} "
            f"| {least(runs, 'carrier_dbc')} | {least(runs, 'lo2_dbc')} | {span(runs, 'phase_deg', 3)} "
            f"| {ratio_span(dividers)} "
            f"| {least(dividers, 'free_run_ghz', 2)} | {span(centre, 'power_mw', 1)} |")
    return "\n".join(lines)


def mismatch_table(run_folder):
    upconv = bench_figures(run_folder, "iq_upconv")
    lines = ["| Corner | Samples | Least sideband suppression (dB) | Least carrier (dBc) | Least LO2 (dBc) "
             "| Q minus I (deg) | I/Q LO swing ratio (dB) | Gain (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        runs = at_corner(upconv, corner, samples=True)
        if runs:
            lines.append(
                f"| {corner} | {len(runs)} | {least(runs, 'sideband_suppression_db')} | {least(runs, 'carrier_dbc')} "
                f"| {least(runs, 'lo2_dbc')} | {span(runs, 'phase_deg', 3)} | {span(runs, 'swing_ratio_db', 3)} "
                f"| {span(runs, 'gain_db')} |")
    if len(lines) == 2:
        raise SystemExit(f"{run_folder}: no iq_upconv samples")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m aldex.iq_results README PAIR_RUN_FOLDER")
    readme, run_folder = Path(argv[1]), Path(argv[2])
    run = spec_run(run_folder)
    text = readme.read_text()
    text = replace_block(text, "iq_results", results_table(run))
    text = replace_block(text, "iq_corners", f"{run[0]}\n\n{corner_table(run_folder)}")
    text = replace_block(text, "iq_mismatch", mismatch_table(run_folder))
    readme.write_text(text)

    # The datasheet takes the same tables in RST
    sheet = DATASHEET.read_text()
    sheet = replace_block(sheet, "iq_corners", run[0].replace("`", "``") + "\n\n" + rst_table(corner_table(run_folder)),
                          rst=True)
    sheet = replace_block(sheet, "iq_mismatch", rst_table(mismatch_table(run_folder)), rst=True)
    DATASHEET.write_text(sheet)


def rst_table(markdown):
    """A Markdown table as an RST list table."""
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in markdown.splitlines()]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [rows[0]] + rows[2:]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


if __name__ == "__main__":
    main(sys.argv)

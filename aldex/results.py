import csv
import json
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from aldex import model

DATASHEET = Path("doc/datasheet.rst")
STAGES = ["stage_balun", "stage_core", "stage_transformer", "stage_buffer", "gain_db"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_line(run_folder, report):
    when = datetime.fromtimestamp((run_folder / "report.json").stat().st_mtime, timezone.utc)
    with open(run_folder / "spec" / "values.csv", newline="") as file:
        netlists = sorted({row["netlist"] for row in csv.DictReader(file)})
    if not netlists:
        raise SystemExit(f"{run_folder}/spec/values.csv has no rows")
    checkout = run_folder.resolve().parents[2]
    commit = subprocess.run(["git", "-C", str(checkout), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if commit.returncode != 0:
        raise SystemExit(f"{checkout} is not a git checkout: {commit.stderr.strip()}")
    return (f"From `signoff run signoff/{report['name']}.toml` (signoff {report['version']}, "
            f"{when:%Y-%m-%d %H:%M} UTC) in a checkout of commit {commit.stdout.strip()}, "
            f"verdict {report['verdict']}; signoff labels the rows {', '.join(netlists)}.")


def spec_rows(config_path):
    """Each [[spec]] row of a configuration and of the files that it includes: about -> figure."""
    rows, pending = {}, [Path(config_path)]
    while pending:
        path = pending.pop()
        config = tomllib.loads(path.read_text())
        include = config.get("include", [])
        pending.extend(Path(name) for name in ([include] if isinstance(include, str) else include))
        for row in config.get("spec", []):
            rows[row.get("about", row["name"])] = row["figure"]
    return rows


def extracted_blocks(run_folder):
    """For each bench, the blocks that its first run simulated from their extracted netlists."""
    extracted = {path.name[:-len(".spice")] for path in (run_folder / "netlists").glob("*.spice")
                 if not path.name.endswith(".schematic.spice")}
    blocks = {}
    for bench in (run_folder / "spec").iterdir():
        folders = sorted(bench.glob("*/cells.spice"))
        if folders:
            cells = re.findall(r"^\.subckt\s+(\S+)", folders[0].read_text(), re.MULTILINE | re.IGNORECASE)
            blocks[bench.name] = sorted(cell for cell in set(cells) if cell in extracted)
    return blocks


def with_netlists(table, run_folder, config_path):
    """signoff's table with a column naming the extracted blocks behind each row."""
    rows = spec_rows(config_path)
    blocks_of = extracted_blocks(run_folder)
    lines = table.splitlines()
    out = [lines[0].rstrip() + " Netlists |", lines[1].rstrip() + "---|"]
    for line in lines[2:]:
        about = line.split("|")[1].strip()
        figure = rows.get(about)
        if figure is None:
            raise SystemExit(f"{config_path}: no [[spec]] row is about {about!r}")
        blocks = blocks_of.get(figure.split(".")[0])
        if blocks is None:
            note = "not run"
        elif blocks:
            note = ", ".join(blocks) + " extracted"
        else:
            note = "schematic"
        out.append(f"{line.rstrip()} {note} |")
    return "\n".join(out)


def spec_run(run_folder):
    """The run line, signoff's table with its Netlists column, and the configuration of one run."""
    table = (run_folder / "spec" / "table.md").read_text().strip()
    if not table.startswith("| Row"):
        raise SystemExit(f"{run_folder}/spec/table.md is not the table of a spec run")
    report = json.loads((run_folder / "report.json").read_text())
    config_path = Path("signoff") / f"{report['name']}.toml"
    return run_line(run_folder, report), with_netlists(table, run_folder, config_path), config_path


def results_table(run):
    line, table, _ = run
    return (f"{line} The Netlists column names the blocks that each row's bench simulated from their "
            f"extracted layout; every other block is its schematic.\n\n{table}")


def stage_table(run_folder):
    folders = sorted((run_folder / "spec" / "upconv").iterdir())
    if not folders:
        raise SystemExit(f"{run_folder}: no upconv runs")
    lines = ["| Run | Balun | Core | Transformer | RF buffer | Weaker sideband (dB) |",
             "|---|---|---|---|---|---|"]
    for folder in folders:
        figures = run_figures(folder, "post.log")
        missing = [name for name in STAGES if name not in figures]
        if missing:
            raise SystemExit(f"{folder}/post.log: no {', '.join(missing)}")
        where = re.sub(r"_f_lo_([0-9.]+)", lambda lo: f", LO {float(lo[1]) / 1e9:.5g} GHz", folder.name)
        where = where.replace("_if_cm_", ", input common mode ")
        lines.append(f"| {where} | " + " | ".join(f"{figures[name]:.3g}" for name in STAGES) + " |")
    return "\n".join(lines)


def run_figures(folder, log):
    figures = {}
    for line in (folder / log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def datasheet_table(run):
    """Every row of the whole circuit as an RST list table, with where its figure comes from."""
    _, table, config_path = run
    rows = spec_rows(config_path)
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Worst", "     - At", "     - Status", "     - From"]
    for line in table.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        about, limit, worst, unit, where, _, _, status, netlists = cells
        bench = rows[about].split(".")[0]
        if bench == "model":
            source = f"model, from block runs with {netlists}"
        elif netlists == "schematic":
            source = "schematic"
        else:
            source = f"transistors, {netlists}, other blocks schematic"
        lines += [f"   * - {about}", f"     - {limit} {unit}", f"     - {worst} {unit}", f"     - {where}",
                  f"     - {status}", f"     - {source}"]
    return "\n".join(lines)


# The gain error's worst is its largest magnitude, printed with its sign
MODEL_FIGURES = [
    ("iip3_dbm", "IIP3 (dBm)", "min"),
    ("model_p1db_dbm", "Input P1dB (dBm)", "min"),
    ("gain_error_db", "Gain, model minus transistors (dB)", "magnitude"),
    ("noise_floor_dbm_hz", "Noise floor (dBm/Hz)", "max"),
    ("noise_balun_dbm_hz", "of which the balun (dBm/Hz)", "max"),
    ("noise_core_dbm_hz", "of which the core (dBm/Hz)", "max"),
    ("noise_rf_dbm_hz", "of which transformer and RF buffer (dBm/Hz)", "max"),
    ("lo_feedthrough_dbm", "LO feedthrough (dBm)", "max"),
    ("circuit_lo_feedthrough_dbm", "LO, short transistor run (dBm)", "max"),
]


def model_table(run_folder):
    """The model's figures at every corner and common mode, and the worst of each, as an RST list table."""
    folders = sorted((run_folder / "spec" / "model").iterdir())
    if not folders:
        raise SystemExit(f"{run_folder}: no model runs")
    runs = {folder.name: run_figures(folder, "command.log") for folder in folders}
    for name, figures in runs.items():
        missing = [figure for figure, _, _ in MODEL_FIGURES if figure not in figures]
        if missing:
            raise SystemExit(f"{run_folder}/spec/model/{name}/command.log: no {', '.join(missing)}")
    for name, figures in runs.items():
        if "model_p1db_bound" not in figures:
            raise SystemExit(f"{run_folder}/spec/model/{name}/command.log: no model_p1db_bound")

    # A P1dB beyond the range that the fits cover is the top of that range, a bound
    def cell(figures, figure):
        bound = figure == "model_p1db_dbm" and figures["model_p1db_bound"]
        return f"at least {figures[figure]:.2f}" if bound else f"{figures[figure]:.2f}"

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Run"]
    lines += [f"     - {label}" for _, label, _ in MODEL_FIGURES]
    for name, figures in runs.items():
        lines.append(f"   * - {name.replace('_if_cm_', ', ')} V")
        lines += [f"     - {cell(figures, figure)}" for figure, _, _ in MODEL_FIGURES]
    lines.append("   * - Worst")
    for figure, _, sense in MODEL_FIGURES:
        if sense == "magnitude":
            where, _ = model.worst({name: abs(figures[figure]) for name, figures in runs.items()}, "max")
        else:
            where, _ = model.worst({name: figures[figure] for name, figures in runs.items()}, sense)
        lines.append(f"     - {cell(runs[where], figure)} ({where.replace('_if_cm_', ', ')} V)")
    return "\n".join(lines)


def replace_block(text, name, body, rst=False):
    begin, end = (f".. {name}:begin", f".. {name}:end") if rst else (f"<!-- {name}:begin -->", f"<!-- {name}:end -->")
    if begin not in text or end not in text:
        raise SystemExit(f"the {name} markers are missing")
    gap = "\n\n" if rst else "\n"
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}{gap}{body}{gap}{end}{tail}"


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m aldex.results README RUN_FOLDER [RUN_FOLDER ...]")
    readme, run_folders = Path(argv[1]), [Path(folder) for folder in argv[2:]]
    runs = [spec_run(folder) for folder in run_folders]
    text = readme.read_text()
    text = replace_block(text, "results", "\n\n".join(results_table(run) for run in runs))
    text = replace_block(text, "stages", stage_table(run_folders[0]))
    readme.write_text(text)

    sheet = DATASHEET.read_text()
    sheet = replace_block(sheet, "run", runs[0][0].replace("`", "``"), rst=True)
    sheet = replace_block(sheet, "results", datasheet_table(runs[0]), rst=True)
    sheet = replace_block(sheet, "model", model_table(run_folders[0]), rst=True)
    DATASHEET.write_text(sheet)


if __name__ == "__main__":
    main(sys.argv)

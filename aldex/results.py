import csv
import json
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

STAGES = ["stage_balun", "stage_core", "stage_transformer", "stage_buffer", "gain_db"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_line(run_folder):
    report_path = run_folder / "report.json"
    report = json.loads(report_path.read_text())
    when = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc)
    with open(run_folder / "spec" / "values.csv", newline="") as file:
        netlists = sorted({row["netlist"] for row in csv.DictReader(file)})
    if not netlists:
        raise SystemExit(f"{run_folder}/spec/values.csv has no rows")
    return (f"From `signoff run signoff/{report['name']}.toml` (signoff {report['version']}, "
            f"{when:%Y-%m-%d %H:%M} UTC), verdict {report['verdict']}, netlists: {', '.join(netlists)}.")


def results_table(run_folder):
    table = (run_folder / "spec" / "table.md").read_text().strip()
    if not table.startswith("| Row"):
        raise SystemExit(f"{run_folder}/spec/table.md is not the table of a spec run")
    return f"{run_line(run_folder)}\n\n{table}"


def stage_table(run_folder):
    folders = sorted((run_folder / "spec" / "upconv").iterdir())
    if not folders:
        raise SystemExit(f"{run_folder}: no upconv runs")
    lines = ["| Run | Balun | Core | Transformer | RF buffer | Weaker sideband (dB) |",
             "|---|---|---|---|---|---|"]
    for folder in folders:
        figures = {}
        for line in (folder / "post.log").read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match[1]] = float(match[2])
        missing = [name for name in STAGES if name not in figures]
        if missing:
            raise SystemExit(f"{folder}/post.log: no {', '.join(missing)}")
        where = folder.name.replace("_if_cm_", ", input common mode ")
        lines.append(f"| {where} | " + " | ".join(f"{figures[name]:.3g}" for name in STAGES) + " |")
    return "\n".join(lines)


def replace_block(text, name, body):
    begin, end = f"<!-- {name}:begin -->", f"<!-- {name}:end -->"
    if begin not in text or end not in text:
        raise SystemExit(f"README: the {name} markers are missing")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m aldex.results README RUN_FOLDER [RUN_FOLDER ...]")
    readme, run_folders = Path(argv[1]), [Path(folder) for folder in argv[2:]]
    text = readme.read_text()
    text = replace_block(text, "results", "\n\n".join(results_table(folder) for folder in run_folders))
    text = replace_block(text, "stages", stage_table(run_folders[0]))
    readme.write_text(text)


if __name__ == "__main__":
    main(sys.argv)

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
    return (f"From `signoff run signoff/aldex.toml` (signoff {report['version']}, "
            f"{when:%Y-%m-%d %H:%M} UTC), verdict {report['verdict']}, schematic netlists.")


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
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m aldex.results RUN_FOLDER README")
    run_folder, readme = Path(argv[1]), Path(argv[2])
    text = readme.read_text()
    text = replace_block(text, "results", results_table(run_folder))
    text = replace_block(text, "stages", stage_table(run_folder))
    readme.write_text(text)


if __name__ == "__main__":
    main(sys.argv)

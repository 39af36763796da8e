import math
import re
import sys
from pathlib import Path

PLAIN = "upconv"
SPIRALS = "midnode"
Q = 8
Q_FREQUENCY = 2.44e9

# "BENCH CORNER name=value ...: figure=value, figure=value"
RUN = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<parameters>(?: \w+=\S+)*): (?P<figures>.+)$")


class LogError(Exception):
    pass


def read_runs(path):
    """Each run's bench, corner, parameters and figures from the output of `signoff sim`."""
    runs = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = RUN.match(line)
        if not match:
            continue
        try:
            parameters = {name: float(value) for name, value in
                          (pair.split("=") for pair in match["parameters"].split())}
            figures = {name: float(value) for name, value in
                       (pair.split("=") for pair in match["figures"].split(", "))}
        except ValueError:
            raise LogError(f"{path}:{number}: not a finished run: {line}") from None
        runs.append({"bench": match["bench"], "corner": match["corner"],
                     "parameters": parameters, "figures": figures})
    if not runs:
        raise LogError(f"{path}: no runs")
    return runs


def gain(run):
    if "gain_db" not in run["figures"]:
        raise LogError(f"{run['bench']} {run['corner']}: no gain_db")
    return run["figures"]["gain_db"]


def common_mode(run):
    if "if_cm" not in run["parameters"]:
        raise LogError(f"{run['bench']} {run['corner']}: no if_cm")
    return run["parameters"]["if_cm"]


def plain_gains(runs):
    """(corner, common mode) -> gain of the bench without spirals."""
    return {(run["corner"], common_mode(run)): gain(run) for run in runs if run["bench"] == PLAIN}


def corner_rows(runs):
    """Corner, common mode, gain without, gain with and their difference, in the order run."""
    plain = plain_gains(runs)
    rows = []
    for run in runs:
        if run["bench"] != SPIRALS:
            continue
        key = (run["corner"], common_mode(run))
        if key not in plain:
            raise LogError(f"no {PLAIN} run at {key[0]}, {key[1]} V")
        rows.append((*key, plain[key], gain(run), gain(run) - plain[key]))
    if not rows:
        raise LogError(f"no {SPIRALS} runs")
    return rows


def series_resistance(inductance):
    return 2 * math.pi * Q_FREQUENCY * inductance / Q


def sweep_rows(sweep_runs, plain):
    """Inductance, series resistance, gain with and difference to the same corner without."""
    rows = []
    for run in sweep_runs:
        if run["bench"] != SPIRALS:
            continue
        if "lmid" not in run["parameters"]:
            raise LogError(f"{SPIRALS} {run['corner']}: no lmid in the sweep")
        key = (run["corner"], common_mode(run))
        if key not in plain:
            raise LogError(f"no {PLAIN} run at {key[0]}, {key[1]} V")
        inductance = run["parameters"]["lmid"]
        rows.append((*key, inductance, series_resistance(inductance), gain(run), gain(run) - plain[key]))
    if not rows:
        raise LogError(f"no {SPIRALS} runs in the sweep")
    return sorted(rows)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m aldex.midnode CORNERS_LOG SWEEP_LOG", file=sys.stderr)
        return 2
    try:
        runs = read_runs(argv[1])
        corners = corner_rows(runs)
        sweep = sweep_rows(read_runs(argv[2]), plain_gains(runs))
    except (LogError, OSError) as error:
        print(f"midnode: {error}", file=sys.stderr)
        return 1

    print("Weaker-sideband conversion gain, LO 2.44 GHz, core and balun extracted, no mismatch\n")
    print(table(["Corner", "Common mode (V)", "Without (dB)", "With spirals (dB)", "Difference (dB)"],
                [(corner, f"{cm:.2f}", f"{without:.2f}", f"{spirals:.2f}", f"{difference:+.2f}")
                 for corner, cm, without, spirals, difference in corners]))
    print("\nSpiral value\n")
    print(table(["Corner", "Common mode (V)", "Inductance (nH)", "Series R (ohm)", "With spirals (dB)",
                 "Difference (dB)"],
                [(corner, f"{cm:.2f}", f"{1e9 * inductance:.1f}", f"{resistance:.1f}", f"{spirals:.2f}",
                  f"{difference:+.2f}")
                 for corner, cm, inductance, resistance, spirals, difference in sweep]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

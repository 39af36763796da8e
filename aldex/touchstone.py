import re
import sys
from pathlib import Path

import numpy as np
import skrf

from aldex import tones

Z0_OHM = 50.0
FOLDER = re.compile(r"^(?P<corner>\w+?)_if_cm_(?P<if_cm>\d+(?:\.\d+)?)$")


class TouchstoneError(ValueError):
    pass


# bench: wrdata file, Touchstone name, port count, what it shows
VIEWS = {
    "sp_if": ("sp_if.txt", "if_input", 2, "IF input, IFP and IFN"),
    "sp_rf": ("sp_rf.txt", "rf_output", 1, "RF output, RFOUT"),
}


# READING

def read_sparameters(path, ports):
    """Frequency and S-matrix (frequency, to port, from port) from an ngspice wrdata file.

    The file must be written with wr_vecnames and wr_singlescale, so its header
    names the frequency and then each complex S_i_j twice, for its real and
    imaginary columns.
    """
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: S-parameter file not found")

    lines = [(number, line.split())
             for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise TouchstoneError(f"{path}: empty file")
    header_number, header = lines.pop(0)
    columns = _columns(header, ports, path, header_number)
    if len(lines) < 2:
        raise TouchstoneError(f"{path}: {len(lines)} frequency points, at least 2 are needed")

    width = len(header)
    table = np.empty((len(lines), width))
    for row, (number, tokens) in enumerate(lines):
        if len(tokens) != width:
            raise TouchstoneError(
                f"{path} line {number}: {len(tokens)} columns, expected {width} (file cut short?)")
        table[row] = [tones.parse_number(token, path, number, TouchstoneError) for token in tokens]

    frequency = table[:, 0]
    if not frequency[0] > 0 or not np.all(np.diff(frequency) > 0):
        raise TouchstoneError(f"{path}: frequency must be positive and rising")
    s = np.empty((len(lines), ports, ports), dtype=complex)
    for (to_port, from_port), column in columns.items():
        s[:, to_port, from_port] = table[:, column] + 1j * table[:, column + 1]
    return frequency, s


def _columns(header, ports, path, number):
    if not header or header[0].lower() != "frequency":
        raise TouchstoneError(
            f"{path} line {number}: no 'frequency' header, write it with wr_vecnames and wr_singlescale")
    names = header[1:]
    if len(names) % 2 or names[::2] != names[1::2]:
        raise TouchstoneError(
            f"{path} line {number}: expected each S-parameter as a real and an imaginary column, "
            f"got {' '.join(names)}")

    columns = {}
    for index, name in enumerate(names[::2]):
        match = re.fullmatch(r"s_(\d+)_(\d+)", name, re.IGNORECASE)
        if not match:
            raise TouchstoneError(f"{path} line {number}: '{name}' is not an S-parameter")
        key = (int(match[1]) - 1, int(match[2]) - 1)
        if key in columns:
            raise TouchstoneError(f"{path} line {number}: {name} appears twice")
        columns[key] = 1 + 2 * index

    expected = {(i, j) for i in range(ports) for j in range(ports)}
    missing = sorted(expected - columns.keys())
    extra = sorted(columns.keys() - expected)
    if missing or extra:
        label = ", ".join(f"S_{i + 1}_{j + 1}" for i, j in missing + extra)
        state = "missing" if missing else f"beyond {ports} port(s)"
        raise TouchstoneError(f"{path} line {number}: {label} {state}")
    return columns


# WRITING

def write_touchstone(folder, name, frequency, s, comment):
    """Touchstone file (RI, 50 ohm) named NAME.sNp in FOLDER, with one comment line."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s,
                           z0=Z0_OHM, name=name, comments=comment)
    # skrf takes the dot in a common mode (0.25) for an extension, so the text is written here
    text = network.write_touchstone(form="ri", skrf_comment=False, return_string=True)
    path = Path(folder) / f"{name}.s{s.shape[1]}p"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def convert_run(bench, run_folder, out_folder):
    """One run folder of an S-parameter bench into its Touchstone file."""
    run_folder = Path(run_folder)
    data_name, view_name, ports, title = VIEWS[bench]
    match = FOLDER.match(run_folder.name)
    if not match:
        raise TouchstoneError(
            f"{run_folder}: folder name gives no corner and if_cm (run with --at if_cm=...)")
    corner, if_cm = match["corner"], match["if_cm"]

    frequency, s = read_sparameters(run_folder / data_name, ports)
    comment = (f"ALDEX {title}, written by aldex/touchstone.py from bench {bench}, "
               f"corner {corner}, if_cm {if_cm} V")
    return write_touchstone(out_folder, f"{view_name}_{corner}_if_cm_{if_cm}", frequency, s, comment)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m aldex.touchstone SIGNOFF_RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    runs, out_folder = Path(argv[1]), Path(argv[2])

    written = []
    try:
        for bench in VIEWS:
            folders = sorted(path for path in (runs / "spec" / bench).glob("*") if path.is_dir())
            if not folders:
                raise TouchstoneError(f"{runs / 'spec' / bench}: no runs of {bench}")
            written += [convert_run(bench, folder, out_folder) for folder in folders]
    except TouchstoneError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

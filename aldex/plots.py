import argparse
import csv
import io
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.layout_engine import ConstrainedLayoutEngine
from matplotlib.ticker import MaxNLocator
from PIL import Image

from aldex import tones
from aldex.results import extracted_blocks

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "aldex.limits.toml"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COMMON_MODES = ("0.25", "0.35")
COMMON_MODE = "0.25"  # the band's ends run at 0.25 V only
BAND_CORNERS = ("tt", "ss_hot", "ff_cold")
BAND_LO_HZ = (2.41e9, 2.44e9, 2.4735e9)
ISM_BAND_HZ = (2.4e9, 2.4835e9)
F_LO = 2.44e9  # the upconv deck's default
F_IF = 10e6
P_IN_DBM = -25.0
T_START = 100e-9  # upconv's measurement window, one IF period
T_STOP = 200e-9
SPECTRUM_HZ = (2.3e9, 2.6e9)
INTERCEPT_SPAN_DB = 10.0  # lowest inputs fitted with the slope 1 and 3 lines

FIGURE = re.compile(r"^(\w+) = (\S+)$")
MODEL_HEADER = ["pin_dbm", "one_tone_dbm", "fund_dbm", "im3_dbm"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ss_hot": "tab:red", "ff_cold": "tab:green"}
LINES = {"0.25": "-", "0.35": "--"}
MARKERS = {"0.25": "o", "0.35": "s"}
SIZE = (6.4, 4.0)
DPI = 120
FOOTER_INCHES = 0.3
FOOTER_CHARACTERS = 105


class PlotError(ValueError):
    pass


# READING

def read_figures(path, *names):
    """The 'name = number' lines of a post.log; each of NAMES must be there."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: not found")

    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise PlotError(f"{path} line {number}: '{line.strip()}' is not 'name = number'")
        name, text = match.groups()
        value = tones.parse_number(text, path, number, PlotError)
        if name in figures:
            raise PlotError(f"{path} line {number}: {name} is printed twice")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return figures


def read_model_curves(path):
    """Input, one-tone output, and two-tone wanted and IM3 output per tone in dBm, from the model's CSV.

    A column is empty beyond the levels that its part of the model covers, and reads as NaN there.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: model curves not found (the model bench writes them)")

    with open(path, newline="") as file:
        rows = [row for row in csv.reader(file) if row]
    if not rows or [name.strip() for name in rows[0]] != MODEL_HEADER:
        raise PlotError(f"{path} line 1: header must be {','.join(MODEL_HEADER)}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(MODEL_HEADER):
            raise PlotError(f"{path} line {number}: {len(row)} columns, expected {len(MODEL_HEADER)}")
        values = [tones.parse_number(row[0].strip(), path, number, PlotError)]
        values += [tones.parse_number(text.strip(), path, number, PlotError) if text.strip() else math.nan
                   for text in row[1:]]
        table.append(values)
    if len(table) < 3:
        raise PlotError(f"{path}: {len(table)} rows, at least 3 are needed")

    pin, one_tone, fund, im3 = np.array(table).T
    if not np.all(np.diff(pin) > 0):
        raise PlotError(f"{path}: pin_dbm must rise from row to row")
    for name, column in zip(MODEL_HEADER[1:], (one_tone, fund, im3)):
        if np.count_nonzero(np.isfinite(column)) < 3:
            raise PlotError(f"{path}: fewer than 3 values of {name}")
    if not np.array_equal(np.isfinite(fund), np.isfinite(im3)):
        raise PlotError(f"{path}: fund_dbm and im3_dbm must end on the same row")
    return pin, one_tone, fund, im3


def read_sweep(path, count):
    """Frequency and COUNT real curves from a wrdata file of an AC sweep (no header)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: not found")

    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 2 * count:
            raise PlotError(f"{path} line {number}: {len(tokens)} columns, expected {2 * count}")
        values = [tones.parse_number(token, path, number, PlotError) for token in tokens]
        if len(set(values[::2])) != 1:
            raise PlotError(f"{path} line {number}: the curves' frequencies differ")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} frequency points, at least 2 are needed")

    table = np.array(rows)
    frequency = table[:, 0]
    if not frequency[0] > 0 or not np.all(np.diff(frequency) > 0):
        raise PlotError(f"{path}: frequency must be positive and rising")
    return frequency, table[:, 1::2]


def read_limit(name, path=LIMITS):
    """(min, max) of a [[spec]] row in the limits file, None where it has no bound."""
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise PlotError(f"{path}: {len(rows)} rows named {name}, expected one")
    return rows[0].get("min"), rows[0].get("max")


# RUN FOLDERS

def run_folder(run, bench, name):
    folder = Path(run) / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run")
    return folder


def band_folder(run, corner, f_lo):
    """The upconv run at one LO; 2.44 GHz is the deck's default, so its folder names no LO."""
    if f_lo == F_LO:
        return run_folder(run, "upconv", f"{corner}_if_cm_{COMMON_MODE}")
    pattern = re.compile(rf"^{corner}_f_lo_([0-9.e+]+)_if_cm_{re.escape(COMMON_MODE)}$")
    for folder in sorted((Path(run) / "spec" / "upconv").glob(f"{corner}_f_lo_*")):
        match = pattern.match(folder.name)
        if match and abs(float(match[1]) - f_lo) < 1.0:
            return folder
    raise PlotError(f"{Path(run) / 'spec' / 'upconv'}: no run of {corner} with the LO at {f_lo / 1e9:.4f} GHz")


def sample_folders(run, corner, common_mode):
    """The mismatch samples of lo_leak, in sample order."""
    pattern = re.compile(rf"^{corner}_if_cm_{re.escape(common_mode)}_sample_(\d+)$")
    found = []
    for folder in (Path(run) / "spec" / "lo_leak").glob(f"{corner}_if_cm_{common_mode}_sample_*"):
        match = pattern.match(folder.name)
        if match:
            found.append((int(match[1]), folder))
    if not found:
        raise PlotError(f"{Path(run) / 'spec' / 'lo_leak'}: no samples of {corner} at if_cm {common_mode}")
    return sorted(found)


# FIGURES FROM THE DATA

def band_gains(run, corner):
    """(RF frequency, gain) of both sidebands at each LO of the band, in frequency order."""
    points = []
    for f_lo in BAND_LO_HZ:
        path = band_folder(run, corner, f_lo) / "post.log"
        figures = read_figures(path, "usb_db", "lsb_db")
        points.append((f_lo + F_IF, figures["usb_db"]))
        points.append((f_lo - F_IF, figures["lsb_db"]))
    return sorted(points)


def intercept_lines(pin, fund, im3, span_db=INTERCEPT_SPAN_DB):
    """Slope 1 and slope 3 lines through the lowest inputs: their offsets and the IIP3."""
    low = pin <= pin.min() + span_db
    if low.sum() < 2:
        raise PlotError(f"fewer than 2 model points within {span_db} dB of the lowest input")
    fund_offset = float(np.mean(fund[low] - pin[low]))
    im3_offset = float(np.mean(im3[low] - 3 * pin[low]))
    return fund_offset, im3_offset, (fund_offset - im3_offset) / 2


def spectrum(waveform, low_hz, high_hz):
    """Power in dBm into 50 ohm of each multiple of the IF from LOW_HZ to HIGH_HZ."""
    first, last = math.ceil(low_hz / F_IF - 1e-9), math.floor(high_hz / F_IF + 1e-9)
    frequency = np.arange(first, last + 1) * F_IF
    power = [tones.dbm_from_amplitude(tones.tone_amplitude(waveform, f, T_START, T_STOP, whole=F_IF))
             for f in frequency]
    return frequency, np.array(power)


# PLOTS

def source_note(blocks, bench):
    if bench not in blocks:
        raise PlotError(f"no run of {bench} has a cells.spice, so its netlists are unknown")
    extracted = blocks[bench]
    if not extracted:
        return f"{bench} bench, transistors, schematic"
    return f"{bench} bench, transistors, {' and '.join(extracted)} extracted, other blocks schematic"


def new_figure(size=SIZE):
    footer = FOOTER_INCHES / size[1]
    return Figure(figsize=size, layout=ConstrainedLayoutEngine(rect=(0, footer, 1, 1 - footer)))


def finish(figure, path, notes, run_name):
    text = "; ".join(notes) + (f". Run {run_name}." if run_name else ".")
    figure.text(0.01, 0.01, textwrap.fill(text, FOOTER_CHARACTERS), fontsize=6.5, color="0.35",
                ha="left", va="bottom")

    # A 256-colour palette keeps each file near a third of its full-colour size
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    with Image.open(buffer) as image:
        palette = image.convert("RGB").quantize(colors=256, dither=Image.Dither.NONE)
    palette.save(path, optimize=True)
    return path


def plot_gain_band(run, out, blocks, run_name):
    limit, _ = read_limit("conversion_gain")
    figure = new_figure()
    axes = figure.subplots()
    axes.axvspan(*(f / 1e9 for f in ISM_BAND_HZ), color="0.92", label="ISM band")
    for corner in BAND_CORNERS:
        frequency, gain = np.array(band_gains(run, corner)).T
        axes.plot(frequency / 1e9, gain, marker="o", color=COLOURS[corner], label=corner)
    axes.axhline(limit, color="black", linestyle=":", label=f"limit {limit:g} dB")
    axes.set_ylim(bottom=limit - 3)

    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title(f"Conversion gain, both sidebands at LO {', '.join(f'{f / 1e9:g}' for f in BAND_LO_HZ)} GHz\n"
                   f"IF 10 MHz at {P_IN_DBM:g} dBm, common mode {COMMON_MODE} V", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=5, loc="lower center")
    return finish(figure, Path(out) / "gain_band.png", [source_note(blocks, "upconv")], run_name)


def plot_compression(run, out, blocks, run_name):
    corner = "tt"
    pin, one_tone, fund, im3 = read_model_curves(
        Path(run) / "spec" / "model" / f"{corner}_if_cm_{COMMON_MODE}" / "model_curves.csv")
    fund_offset, im3_offset, iip3 = intercept_lines(pin, fund, im3)
    iip3_limit, _ = read_limit("iip3")
    p1db_path = run_folder(run, "p1db", f"{corner}_if_cm_{COMMON_MODE}") / "post.log"
    levels = {"gain_m25_db": -25.0, "gain_m15_db": -15.0, "gain_m10_db": -10.0}
    measured = read_figures(p1db_path, "ip1db_dbm", "ip1db_bound", *levels)

    figure = new_figure()
    axes = figure.subplots()
    axes.plot(pin, one_tone, color="black", label="model, one tone, whole fits")
    axes.plot(pin, fund, color="tab:blue", label="model series, two tones, wanted")
    axes.plot(pin, im3, color="tab:red", label="model series, two tones, IM3")
    reach = np.array([pin.min(), max(pin.max(), iip3) + 3])
    axes.plot(reach, reach + fund_offset, color="tab:blue", linestyle=":", linewidth=1)
    axes.plot(reach, 3 * reach + im3_offset, color="tab:red", linestyle=":", linewidth=1)
    axes.plot(iip3, iip3 + fund_offset, marker="*", markersize=10, color="black", linestyle="none",
              label=f"IIP3 {iip3:.1f} dBm (limit {iip3_limit:g} dBm)")
    bound = "at least " if measured["ip1db_bound"] else ""
    source = "top of the sweep" if measured["ip1db_bound"] else "fit"
    axes.plot(list(levels.values()), [level + measured[name] for name, level in levels.items()],
              marker="D", color="tab:green", linestyle="none",
              label=f"transistors, one tone, IP1dB {bound}{measured['ip1db_dbm']:.1f} dBm ({source})")

    axes.set_ylim(bottom=max(np.nanmin(im3), np.nanmin(fund) - 80) - 5)
    axes.set_xlabel("Input power per tone (dBm)")
    axes.set_ylabel("Output power per tone (dBm)")
    axes.set_title(f"Compression and two-tone IM3, {corner}, common mode {COMMON_MODE} V", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    notes = ["model bench, model", source_note(blocks, "p1db")]
    return finish(figure, Path(out) / "compression.png", notes, run_name)


def plot_lo_isolation(run, out, blocks, run_name):
    limit, _ = read_limit("lo_isolation")
    figure = new_figure()
    axes = figure.subplots()
    for corner in CORNERS:
        for shift, common_mode in zip((-0.15, 0.15), COMMON_MODES):
            samples = sample_folders(run, corner, common_mode)
            isolation = [read_figures(folder / "post.log", "isolation_db")["isolation_db"]
                         for _, folder in samples]
            axes.plot([sample + shift for sample, _ in samples], isolation, marker=MARKERS[common_mode],
                      linestyle="none", color=COLOURS[corner],
                      markerfacecolor=COLOURS[corner] if common_mode == COMMON_MODES[0] else "none",
                      label=f"{corner}, {common_mode} V")
    axes.axhline(limit, color="black", linestyle=":", label=f"limit {limit:g} dB")
    axes.set_ylim(bottom=limit - 15)

    axes.set_xlabel("Mismatch sample")
    axes.set_ylabel("LO-to-RF isolation (dB)")
    axes.set_title("LO-to-RF isolation over fixed-seed mismatch samples, LO 0 dBm at 2.44 GHz", fontsize=10)
    axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower right")
    return finish(figure, Path(out) / "lo_isolation.png", [source_note(blocks, "lo_leak")], run_name)


def plot_balun(run, out, blocks, run_name):
    return_loss_limit, _ = read_limit("if_return_loss")
    imbalance_limit = read_limit("balun_gain_imbalance_10m")[1]
    phase_limit = read_limit("balun_phase_error_10m")[1]
    figure = new_figure((6.4, 6.4))
    imbalance_axes, phase_axes, match_axes = figure.subplots(3, 1, sharex=True)

    for corner in CORNERS:
        for common_mode in COMMON_MODES:
            folder = run_folder(run, "balun_ac", f"{corner}_if_cm_{common_mode}")
            frequency, values = read_sweep(folder / "balun_ifp.txt", 3)
            frequency_n, values_n = read_sweep(folder / "balun_ifn.txt", 1)
            imbalance, phase, match_p = values.T
            match_n = values_n[:, 0]
            if not np.array_equal(frequency, frequency_n):
                raise PlotError(f"{folder}: the IFP and IFN sweeps have different frequencies")
            style = {"color": COLOURS[corner], "linestyle": LINES[common_mode], "linewidth": 1.2}
            imbalance_axes.semilogx(frequency, imbalance, label=f"{corner}, {common_mode} V", **style)
            phase_axes.semilogx(frequency, phase, **style)
            match_axes.semilogx(frequency, np.minimum(match_p, match_n), **style)

    for axes in (imbalance_axes, phase_axes):
        for f in (10e6, 50e6):
            axes.axvline(f, color="0.6", linestyle=":", linewidth=1)
    imbalance_axes.set_ylabel("Amplitude\nimbalance (dB)")
    imbalance_axes.set_title(f"IF balun, single-ended drive (limits at 10 and 50 MHz: "
                             f"\u00b1{imbalance_limit:g} dB, \u00b1{phase_limit:g} deg)", fontsize=10)
    phase_axes.set_ylabel("Phase error\nfrom 180 deg (deg)")
    match_axes.hlines(return_loss_limit, 1e3, 50e6, color="black", linestyle=":",
                      label=f"limit {return_loss_limit:g} dB, 1 kHz to 50 MHz")
    match_axes.set_ylabel("IF return loss,\nworse input (dB)")
    match_axes.set_xlabel("Frequency (Hz)")
    match_axes.set_ylim(bottom=0)
    match_axes.legend(fontsize=7, loc="lower left")
    imbalance_axes.legend(fontsize=7, ncol=4, loc="upper left")
    for axes in (imbalance_axes, phase_axes, match_axes):
        axes.grid(alpha=0.3)
    return finish(figure, Path(out) / "balun_response.png", [source_note(blocks, "balun_ac")], run_name)


def draw_spectrum(axes, frequency, power, floor, marks):
    """Tones as lines from the floor, the named ones coloured and labelled with their power."""
    axes.vlines(frequency / 1e9, floor, power, color="0.6", linewidth=1)
    axes.plot(frequency / 1e9, power, marker=".", color="0.5", linestyle="none")
    for f, (name, colour) in marks.items():
        index = int(np.argmin(abs(frequency - f)))
        axes.vlines(frequency[index] / 1e9, floor, power[index], color=colour, linewidth=2)
        axes.annotate(f"{name}\n{power[index]:.1f}", (frequency[index] / 1e9, power[index]),
                      xytext=(0, 4), textcoords="offset points", ha="center", fontsize=7, color=colour)
    axes.set_ylim(floor, max(power) + 15)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Power into 50 ohm (dBm)")


def plot_spectrum(run, out, blocks, run_name):
    corner = "tt"
    path = run_folder(run, "upconv", f"{corner}_if_cm_{COMMON_MODE}") / "upconv.txt"
    frequency, power = spectrum(tones.read_wrdata(path, 0), *SPECTRUM_HZ)
    floor = math.floor(min(power[np.isfinite(power)].min(), -100) / 10) * 10

    marks = {F_LO: ("LO", "tab:orange"),
             F_LO - F_IF: ("LSB", "tab:blue"), F_LO + F_IF: ("USB", "tab:blue"),
             F_LO - 2 * F_IF: ("LO-2IF", "tab:red"), F_LO + 2 * F_IF: ("LO+2IF", "tab:red")}
    figure = new_figure()
    axes = figure.subplots()
    draw_spectrum(axes, frequency, power, floor, marks)
    axes.set_title(f"RFOUT spectrum, {corner}, IF 10 MHz at {P_IN_DBM:g} dBm, LO 2.44 GHz, "
                   f"common mode {COMMON_MODE} V\n"
                   f"one IF period from {T_START * 1e9:g} ns, so 10 MHz bins", fontsize=10)
    axes.grid(alpha=0.3)
    return finish(figure, Path(out) / "rf_spectrum.png", [source_note(blocks, "upconv")], run_name)


PLOTS = (plot_gain_band, plot_compression, plot_lo_isolation, plot_balun, plot_spectrum)


def command(name, description, plot_functions, argv=None):
    """Parse the run, output folder and run name, then make each figure; 1 if any failed."""
    parser = argparse.ArgumentParser(prog=f"python3 -m aldex.{name}", description=description)
    parser.add_argument("run", type=Path, help="the run's folder, such as build/signoff/aldex")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--run-name", help="names the run in each figure's footer, such as its commit")
    args = parser.parse_args(argv)

    if not (args.run / "spec").is_dir():
        print(f"{name}: {args.run} holds no spec folder of a signoff run", file=sys.stderr)
        return 1
    blocks = extracted_blocks(args.run)
    args.out.mkdir(parents=True, exist_ok=True)

    # Every plot is tried, so one missing run does not hide the others' faults
    failed = False
    for plot in plot_functions:
        try:
            print(plot(args.run, args.out, blocks, args.run_name))
        except (PlotError, tones.WaveformError) as error:
            print(f"{name}: {plot.__name__}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


def main(argv=None):
    return command("plots", "Datasheet figures from a run of signoff/aldex.toml", PLOTS, argv)


if __name__ == "__main__":
    sys.exit(main())

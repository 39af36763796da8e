import math
import re
import sys
from pathlib import Path

import numpy as np

from aldex import tones
from aldex.plots import PlotError, command, draw_spectrum, finish, new_figure, read_figures, run_folder, source_note

F_LO = 2.44e9  # half the iq_upconv deck's LO2
F_IF = 10e6
WINDOW = 100e-9  # the deck's measured IF period, ending at the run's last point
SPECTRUM_HZ = (2.3e9, 2.6e9)
MISMATCH_CORNER = "ss_cold"
SUPPRESSION_MIN_DB = 35.0  # the pair's own rows in signoff/aldex_iq.toml
CARRIER_MIN_DB = 30.0


def pair_spectrum(waveform):
    """Power in dBm into 50 ohm of each multiple of the IF over the spectrum's span, last IF period."""
    t_stop = waveform.time[-1]
    first, last = (round(edge / F_IF) for edge in SPECTRUM_HZ)
    frequency = np.arange(first, last + 1) * F_IF
    power = [tones.dbm_from_amplitude(tones.tone_amplitude(waveform, f, t_stop - WINDOW, t_stop, whole=F_IF))
             for f in frequency]
    return frequency, np.array(power)


def mismatch_samples(run):
    """(sample, sideband suppression, carrier) of the mismatch row's runs, in sample order."""
    pattern = re.compile(rf"^{MISMATCH_CORNER}_plo2_[-0-9.]+_sample_(\d+)$")
    found = []
    for folder in (Path(run) / "spec" / "iq_upconv").glob(f"{MISMATCH_CORNER}_plo2_*_sample_*"):
        match = pattern.match(folder.name)
        if match:
            figures = read_figures(folder / "post.log", "sideband_suppression_db", "carrier_dbc")
            found.append((int(match[1]), figures["sideband_suppression_db"], figures["carrier_dbc"]))
    if not found:
        raise PlotError(f"{Path(run) / 'spec' / 'iq_upconv'}: no mismatch samples at {MISMATCH_CORNER}")
    return sorted(found)


def plot_pair(run, out, blocks, run_name):
    path = run_folder(run, "iq_upconv", "tt") / "iq_upconv.txt"
    frequency, power = pair_spectrum(tones.read_wrdata_columns(path, 4)[0])
    floor = math.floor(min(power[np.isfinite(power)].min(), -100) / 10) * 10
    samples = mismatch_samples(run)

    figure = new_figure((6.4, 6.4))
    spectrum_axes, sample_axes = figure.subplots(2, 1)
    draw_spectrum(spectrum_axes, frequency, power, floor,
                  {F_LO: ("carrier", "tab:orange"), F_LO - F_IF: ("LSB", "tab:red"), F_LO + F_IF: ("USB", "tab:blue")})
    spectrum_axes.set_title("Pair RFOUT, tt, I and Q at -25 dBm, 10 MHz, LO2 4.88 GHz at 0 dBm, 0.30 V", fontsize=9)
    spectrum_axes.grid(alpha=0.3)

    numbers = [sample for sample, _, _ in samples]
    sample_axes.plot(numbers, [suppression for _, suppression, _ in samples], "o-", color="tab:blue",
                     label="sideband suppression")
    sample_axes.plot(numbers, [carrier for _, _, carrier in samples], "s-", color="tab:orange",
                     label="carrier under the wanted sideband")
    sample_axes.axhline(SUPPRESSION_MIN_DB, color="tab:blue", linestyle=":", label="suppression row, 35 dB")
    sample_axes.axhline(CARRIER_MIN_DB, color="tab:orange", linestyle=":", label="carrier row, 30 dB")
    sample_axes.set_xlabel("Mismatch sample")
    sample_axes.set_ylabel("dB")
    sample_axes.set_title(f"Under mismatch, {MISMATCH_CORNER}, LO2 at -6 dBm, 0.30 V", fontsize=9)
    sample_axes.legend(fontsize=7)
    sample_axes.grid(alpha=0.3)
    return finish(figure, Path(out) / "iq_pair.png", [source_note(blocks, "iq_upconv")], run_name)


def main(argv=None):
    return command("iq_plots", "The pair's datasheet figure from a run of signoff/aldex_iq.toml", (plot_pair,), argv)


if __name__ == "__main__":
    sys.exit(main())

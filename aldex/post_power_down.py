import sys

import numpy as np

from aldex import tones

WAVEFORM = "power_down.txt"
F_LO = 2.44e9
PD_FALL = 100e-9  # start of the PD edge in the deck
WINDOW_PERIODS = 10
SETTLED_WINDOWS = 10  # the last windows, taken as the final gain
LIMIT_DB = 1.0
SETTLED_SPREAD_DB = 0.05  # across the last windows


def envelope(waveform, frequency, periods):
    """Amplitude of one tone in back-to-back windows of whole periods."""
    span = periods / frequency
    starts = np.arange(waveform.time[0], waveform.time[-1] - span + waveform.tolerance, span)
    amplitudes = [tones.tone_amplitude(waveform, frequency, start, start + span) for start in starts]
    return starts + span, np.array(amplitudes)


def wakeup_time(ends, amplitudes, t_edge, settled_windows, limit_db):
    """Time from the edge to the end of the last window outside the limit of the final level."""
    if len(amplitudes) <= settled_windows:
        raise tones.WaveformError(f"{len(amplitudes)} windows, more than {settled_windows} are needed")
    last = amplitudes[-settled_windows:]
    final = np.mean(last)
    if not final > 0:
        raise tones.WaveformError("the output tone never appears")
    spread_db = 20 * np.log10(np.max(last) / np.min(last))
    if spread_db > SETTLED_SPREAD_DB:
        raise tones.WaveformError(f"the output has not settled by the end of the run ({spread_db:.3f} dB "
                                  f"across the last {settled_windows} windows)")
    with np.errstate(divide="ignore"):
        error_db = np.abs(20 * np.log10(amplitudes / final))
    outside = np.nonzero((error_db > limit_db) & (ends > t_edge))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] >= len(amplitudes) - settled_windows:
        raise tones.WaveformError("the output has not settled by the end of the run")
    return ends[outside[-1]] - t_edge


def settling_ns(waveform_name, t_edge):
    """Settling of the LO-rate output tone after an edge, from a run's waveform."""
    rfout = tones.read_wrdata(tones.run_file(waveform_name))
    ends, amplitudes = envelope(rfout, F_LO, WINDOW_PERIODS)
    return 1e9 * wakeup_time(ends, amplitudes, t_edge, SETTLED_WINDOWS, LIMIT_DB)


def main():
    try:
        wakeup_ns = settling_ns(WAVEFORM, PD_FALL)
    except tones.WaveformError as error:
        print(f"post_power_down: {error}", file=sys.stderr)
        return 1
    print(f"wakeup_ns = {wakeup_ns:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import sys

import numpy as np

from aldex import tones
from aldex.tones import phase_difference_deg

T_START = 10e-9
T_STOP = 20e-9

# Driven runs as the deck writes them: file, LO2 frequency, figure suffix
CASES = (
    ("divider_4g6_m6.txt", 4.6e9, "4g6_m6dbm"),
    ("divider_4g6_p3.txt", 4.6e9, "4g6_p3dbm"),
    ("divider_5g2_m6.txt", 5.2e9, "5g2_m6dbm"),
    ("divider_5g2_p3.txt", 5.2e9, "5g2_p3dbm"),
)
FREE_RUN = "divider_free.txt"

# wrdata columns
I_OUT, Q_OUT, I_GATE_P, I_GATE_N, Q_GATE_P, Q_GATE_N = range(6)
MIN_CYCLES = 3


# MEASUREMENTS

def rising_crossings(waveform, t_start, t_stop, level=0.0):
    """Times at which the waveform rises through the level inside the window, interpolated."""
    inside = (waveform.time >= t_start - waveform.tolerance) & (waveform.time <= t_stop + waveform.tolerance)
    time = waveform.time[inside]
    value = waveform.value[inside] - level
    rising = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    fraction = -value[rising] / (value[rising + 1] - value[rising])
    return time[rising] + fraction * (time[rising + 1] - time[rising])


def fundamental_frequency(waveform, t_start, t_stop):
    """Mean frequency from the first to the last rising zero crossing in the window."""
    crossings = rising_crossings(waveform, t_start, t_stop)
    if len(crossings) < MIN_CYCLES + 1:
        raise tones.WaveformError(
            f"{waveform.source}: {len(crossings)} rising crossings in the window, the output does not toggle")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def half_swing(waveform, t_start, t_stop):
    """Half the peak-to-peak value inside the window."""
    inside = (waveform.time >= t_start - waveform.tolerance) & (waveform.time <= t_stop + waveform.tolerance)
    value = waveform.value[inside]
    if len(value) < 2:
        raise tones.WaveformError(f"{waveform.source}: no samples in the window")
    return (value.max() - value.min()) / 2


def driven_case(path, f_lo2, t_start=T_START, t_stop=T_STOP):
    """Ratio, swings and Q minus I phase of one driven run."""
    columns = tones.read_wrdata_columns(path, 6)
    f_out = f_lo2 / 2
    ratio = f_lo2 / fundamental_frequency(columns[I_OUT], t_start, t_stop)
    ratio_q = f_lo2 / fundamental_frequency(columns[Q_OUT], t_start, t_stop)
    swing = min(half_swing(columns[column], t_start, t_stop) for column in (I_OUT, Q_OUT))
    gate_swing = min(tones.tone_amplitude(columns[column], f_out, t_start, t_stop)
                     for column in (I_GATE_P, I_GATE_N, Q_GATE_P, Q_GATE_N))

    def gates(positive, negative):
        return (tones.tone_phasor(columns[positive], f_out, t_start, t_stop)
                - tones.tone_phasor(columns[negative], f_out, t_start, t_stop))

    phase = phase_difference_deg(gates(Q_GATE_P, Q_GATE_N), gates(I_GATE_P, I_GATE_N))
    return {"ratio": ratio, "ratio_q": ratio_q, "swing_v": swing, "gate_swing_v": gate_swing,
            "phase_deg": phase}


def free_run_ghz(path, t_start=T_START, t_stop=T_STOP):
    """Input-referred free-running frequency: twice the output's, from both outputs."""
    columns = tones.read_wrdata_columns(path, 2)
    frequencies = [fundamental_frequency(column, t_start, t_stop) for column in columns]
    if abs(frequencies[0] - frequencies[1]) > 0.01 * frequencies[0]:
        raise tones.WaveformError(
            f"{path}: I and Q free-run at {frequencies[0]:.6g} and {frequencies[1]:.6g} Hz")
    return 2 * frequencies[0] / 1e9


def main():
    try:
        results = {suffix: driven_case(tones.run_file(name), f_lo2) for name, f_lo2, suffix in CASES}
        free_run = free_run_ghz(tones.run_file(FREE_RUN))
    except tones.WaveformError as error:
        print(f"post_divider: {error}", file=sys.stderr)
        return 1

    for suffix, figures in results.items():
        print(f"ratio_{suffix} = {figures['ratio']:.5f}")
    ratios = [figures[name] for figures in results.values() for name in ("ratio", "ratio_q")]
    phases = [figures["phase_deg"] for figures in results.values()]
    print(f"ratio_min = {min(ratios):.5f}")
    print(f"ratio_max = {max(ratios):.5f}")
    print(f"swing_min_v = {min(figures['swing_v'] for figures in results.values()):.4f}")
    print(f"gate_swing_min_v = {min(figures['gate_swing_v'] for figures in results.values()):.4f}")
    print(f"phase_min_deg = {min(phases):.4f}")
    print(f"phase_max_deg = {max(phases):.4f}")
    print(f"free_run_ghz = {free_run:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

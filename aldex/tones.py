import cmath
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LOAD_OHM = 50.0
MIN_POINTS = 32
STEP_TOLERANCE = 1e-6  # of one time step
PRINT_RESOLUTION = 1e-8  # of the largest time, see _time_tolerance
PERIOD_TOLERANCE = 1e-4  # cycles in the window


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class Waveform:
    time: np.ndarray
    value: np.ndarray
    step: float
    tolerance: float  # seconds
    source: str


@dataclass(frozen=True)
class TonePowers:
    usb_dbm: float
    lsb_dbm: float
    lo_dbm: float


@dataclass(frozen=True)
class ConversionGain:
    usb_db: float
    lsb_db: float
    gain_db: float  # weaker sideband
    sideband_delta_db: float  # upper minus lower


# READING

def run_file(name):
    """Path of a file in the bench's run folder, $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder) / name


def read_wrdata(path, column=0):
    """One value column of an ngspice wrdata file, with its time column."""
    table, path = _read_table(path)
    return _waveform(table, column, path)


def read_wrdata_columns(path, count):
    """The COUNT value columns of an ngspice wrdata file, each with its time column, from one reading."""
    table, path = _read_table(path)
    if table.shape[1] != 2 * count:
        raise WaveformError(f"{path}: {table.shape[1] // 2} value columns, expected {count}")
    return [_waveform(table, column, path) for column in range(count)]


def _read_table(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file not found")

    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        tokens = line.split()
        if tokens:
            lines.append((number, tokens))
    if lines and not any(_is_number(token) for token in lines[0][1]):
        header = lines.pop(0)
    else:
        header = None
    if not lines:
        raise WaveformError(f"{path}: no data rows")

    width = len(lines[0][1])
    if width % 2:
        raise WaveformError(f"{path} line {lines[0][0]}: {width} columns, expected time and value pairs")
    if header and len(header[1]) != width:
        raise WaveformError(f"{path}: header names {len(header[1])} columns but the data has {width}")
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise WaveformError(f"{path} line {number}: {len(tokens)} columns, expected {width} (file cut short?)")
        rows.append([parse_number(token, path, number) for token in tokens])
    return np.array(rows), path


def _waveform(table, column, path):
    width = table.shape[1]
    if not 0 <= column < width // 2:
        raise WaveformError(f"{path}: value column {column} requested, the file has {width // 2}")
    time = table[:, 2 * column]
    value = table[:, 2 * column + 1]
    step, tolerance = _check_time(time, path)
    return Waveform(time, value, step, tolerance, str(path))


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def parse_number(token, path, number, error=WaveformError):
    """A finite number from one token of line NUMBER of a file, or ERROR saying where it is not."""
    try:
        value = float(token)
    except ValueError:
        raise error(f"{path} line {number}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{path} line {number}: '{token}' is not a finite number")
    return value


def _time_tolerance(time, step):
    # wrdata prints 9 significant digits, so a late time point is only known to
    # about 1e-8 of its value. Allow that on top of the step tolerance, or a step
    # that is not a round decimal would be refused.
    return max(STEP_TOLERANCE * step, PRINT_RESOLUTION * np.max(np.abs(time)))


def _check_time(time, path):
    count = len(time)
    if count < MIN_POINTS:
        raise WaveformError(f"{path}: {count} time points, at least {MIN_POINTS} are needed")

    step = (time[-1] - time[0]) / (count - 1)
    if not step > 0:
        raise WaveformError(f"{path}: time does not increase")
    tolerance = _time_tolerance(time, step)
    offset = np.abs(time - (time[0] + step * np.arange(count)))
    worst = int(np.argmax(offset))
    if offset[worst] > tolerance:
        raise WaveformError(
            f"{path}: time step is not uniform (point {worst} at {time[worst]:.9g} s is "
            f"{offset[worst] / step:.3g} steps off the grid), resample with linearize before wrdata")
    return step, tolerance


# TONES

def dbm_from_amplitude(amplitude, load_ohm=LOAD_OHM):
    """Power of a sine of the given peak amplitude into the load, in dBm."""
    power = amplitude**2 / (2 * load_ohm)
    if power == 0:
        return -math.inf
    return 10 * math.log10(power / 1e-3)


def tone_amplitude(waveform, frequency, t_start, t_stop, whole=None):
    """Peak amplitude of one tone over a window of whole periods of `whole`.

    By default the window holds whole periods of the tone itself.
    """
    samples, span = _window(waveform, t_start, t_stop, (whole or frequency,))
    return _amplitude(samples, span, frequency, waveform.source)


def tone_phasor(waveform, frequency, t_start, t_stop, whole=None):
    """Complex peak amplitude of one tone, its phase taken at t_start, over whole periods as tone_amplitude."""
    samples, span = _window(waveform, t_start, t_stop, (whole or frequency,))
    return _phasor(samples, span, frequency, waveform.source)


def phase_difference_deg(lead, lag):
    """Signed phase of the first phasor minus the second, in (-180, 180] deg."""
    if lead == 0 or lag == 0:
        raise WaveformError("no fundamental to take a phase from")
    difference = math.degrees(cmath.phase(lead / lag))
    return 180.0 if difference == -180.0 else difference


def tone_amplitude_hann(waveform, frequency, t_start, t_stop, whole=None):
    """Peak amplitude of a weak tone that need not be coherent with the window.

    A Hann window keeps the leakage of strong tones elsewhere under about -150 dB
    here, where a rectangular one leaks about 1/(pi df T) of each. Read at the
    tone's own frequency, the window costs it no scalloping.
    """
    samples, span = _window(waveform, t_start, t_stop, (whole or frequency,))
    window = np.hanning(len(samples))
    return abs(_phasor(samples * window, span, frequency, waveform.source)) * len(samples) / window.sum()


def sideband_powers(waveform, f_lo, f_if, t_start, t_stop):
    """Upper sideband, lower sideband and LO tone in dBm into 50 ohm.

    The window must hold whole IF periods. The LO need not be coherent with it
    (an LO at the band edge), because the three tones stand whole IF periods
    apart and so do not leak into one another. Only their images at negative
    frequency leak, by about 1/(pi f T) of each, under -60 dB here.
    """
    if not 0 < f_if < f_lo:
        raise WaveformError(f"IF {f_if:.6g} Hz must be positive and below the LO {f_lo:.6g} Hz")
    samples, span = _window(waveform, t_start, t_stop, (f_if,))
    return TonePowers(
        usb_dbm=dbm_from_amplitude(_amplitude(samples, span, f_lo + f_if, waveform.source)),
        lsb_dbm=dbm_from_amplitude(_amplitude(samples, span, f_lo - f_if, waveform.source)),
        lo_dbm=dbm_from_amplitude(_amplitude(samples, span, f_lo, waveform.source)),
    )


def spur_powers(waveform, f_lo, f_if, t_start, t_stop, order=2):
    """Tones at the LO plus and minus order times the IF, in dBm into 50 ohm."""
    if not 0 < order * f_if < f_lo:
        raise WaveformError(f"spur offset {order} x {f_if:.6g} Hz must be positive and below the LO")
    samples, span = _window(waveform, t_start, t_stop, (f_if,))
    return tuple(
        dbm_from_amplitude(_amplitude(samples, span, f_lo + sign * order * f_if, waveform.source))
        for sign in (1, -1))


def spur_rejection(powers, spurs):
    """Weaker sideband over the stronger spur, in dB."""
    return min(powers.usb_dbm, powers.lsb_dbm) - max(spurs)


def conversion_gain(powers, p_in_dbm):
    """Gain of each sideband over the available input power."""
    if not math.isfinite(p_in_dbm):
        raise WaveformError(f"input power {p_in_dbm} dBm is not finite")
    usb_db = powers.usb_dbm - p_in_dbm
    lsb_db = powers.lsb_dbm - p_in_dbm
    return ConversionGain(usb_db, lsb_db, min(usb_db, lsb_db), usb_db - lsb_db)


def _window(waveform, t_start, t_stop, frequencies):
    source = waveform.source
    tolerance = waveform.tolerance
    if not (math.isfinite(t_start) and math.isfinite(t_stop) and t_start < t_stop):
        raise WaveformError(f"{source}: window {t_start} to {t_stop} s is empty or not finite")
    if t_start < waveform.time[0] - tolerance or t_stop > waveform.time[-1] + tolerance:
        raise WaveformError(
            f"{source}: window {t_start:.6g} to {t_stop:.6g} s is outside the data, "
            f"which runs from {waveform.time[0]:.6g} to {waveform.time[-1]:.6g} s")

    # Window edges
    edges = []
    for edge in (t_start, t_stop):
        index = (edge - waveform.time[0]) / waveform.step
        if abs(index - round(index)) * waveform.step > tolerance:
            raise WaveformError(
                f"{source}: window edge {edge:.9g} s is not on the {waveform.step:.6g} s sample grid")
        edges.append(round(index))
    first, last = edges
    span = (last - first) * waveform.step

    # Whole periods
    for frequency in frequencies:
        cycles = span * frequency
        if round(cycles) < 1 or abs(cycles - round(cycles)) > PERIOD_TOLERANCE:
            raise WaveformError(
                f"{source}: the {span:.6g} s window holds {cycles:.6g} periods of "
                f"{frequency:.6g} Hz, not a whole number")
    # The mean is taken out, because a DC level leaks into a tone that is not
    # coherent with the window. It changes nothing for a coherent one.
    samples = waveform.value[first:last]
    return samples - samples.mean(), span


def _amplitude(samples, span, frequency, source):
    return abs(_phasor(samples, span, frequency, source))


def _phasor(samples, span, frequency, source):
    count = len(samples)
    cycles = frequency * span
    if not 2 * cycles < count:
        raise WaveformError(
            f"{source}: {count} samples in the window cannot resolve {frequency:.6g} Hz, "
            "the time step is too coarse")

    # A whole number of cycles is reduced modulo the length first, so the phase
    # stays exact for long windows.
    if abs(cycles - round(cycles)) <= PERIOD_TOLERANCE:
        phase = (np.arange(count, dtype=np.int64) * round(cycles)) % count / count
    else:
        phase = np.mod(np.arange(count) * (cycles / count), 1.0)
    kernel = np.exp(-2j * np.pi * phase)
    return 2 * (samples @ kernel) / count

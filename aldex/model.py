import math

import numpy as np
from numpy.polynomial import Polynomial

SOURCE_OHM = 50.0
LOAD_OHM = 50.0
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
ONE_DB = 10 ** (-1 / 20)
SAMPLES = 512  # points of one IF period for the describing functions
SPAN_MARGIN = 0.02


class ModelError(ValueError):
    pass


# STAGES

class Stage:
    """One block of the chain as a memoryless power series, y = a0 + a1 x + a2 x^2 + a3 x^3 + ...

    For the balun, x is the IF source's EMF and y the differential voltage at the
    core's IF gates. For the core, transformer and RF buffer, x and y are the
    envelopes of the LO-frequency signal at their ports (the primary and
    secondary voltages and RFOUT), each taken in phase with its node's response
    to the IF (see envelope), so that the chain is real. An RF stage acts on the
    envelope e of a narrow-band signal e cos(w t) through y = b1 x + b3 x^3 as
    e -> b1 e + (3/4) b3 e^3, so its a3 is (3/4) b3 (Razavi, RF Microelectronics,
    2nd ed., Section 2.2.2, Gain Compression).

    A small-signal stage carries a0 to a3. A large-signal stage carries the
    higher orders of a fit over a wider range too, and its span: the largest
    input, either side of zero, that the fit has seen. It takes inputs up to
    SPAN_MARGIN beyond that, because the stage before it reaches its own span's
    end through its fit and the transformer's gain, which can land a little past the samples.
    """

    def __init__(self, name, coefficients, span=None):
        self.name = name
        values = list(coefficients)
        if len(values) < 2:
            raise ModelError(f"stage {name}: needs at least a0 and a1")
        for order, value in enumerate(values):
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                    or not math.isfinite(value):
                raise ModelError(f"stage {name}: a{order} = {value!r} is not a finite number")
        if values[1] == 0:
            raise ModelError(f"stage {name}: no small-signal gain (a1 = 0)")
        if span is not None and not span > 0:
            raise ModelError(f"stage {name}: span {span!r} must be positive")
        self.coefficients = tuple(float(value) for value in values)
        self.span = span

    def __repr__(self):
        terms = ", ".join(f"a{order}={value:.6g}" for order, value in enumerate(self.coefficients))
        return f"Stage({self.name}: {terms})"

    def order(self, n):
        return self.coefficients[n] if n < len(self.coefficients) else 0.0

    a0 = property(lambda self: self.order(0))
    a1 = property(lambda self: self.order(1))
    a2 = property(lambda self: self.order(2))
    a3 = property(lambda self: self.order(3))

    @property
    def polynomial(self):
        return Polynomial(self.coefficients)

    def __call__(self, x):
        if self.span is not None and np.max(np.abs(x)) > self.span * (1 + SPAN_MARGIN):
            raise RangeError(f"stage {self.name}: input {np.max(np.abs(x)):.4g} beyond its fitted span "
                             f"{self.span:.4g}")
        return self.polynomial(x)


class RangeError(ModelError):
    pass


def fit_series(x, y, degree):
    """Least-squares power series of y(x), lowest order first; y may be complex."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.shape != y.shape or x.ndim != 1:
        raise ModelError(f"{x.shape} inputs against {y.shape} outputs")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("a sample is not finite")
    if len(np.unique(np.round(x, 12))) < degree + 1:
        raise ModelError(f"{len(x)} samples cannot fix a series of degree {degree}")

    scale = np.max(np.abs(x))
    vandermonde = np.vander(x / scale, degree + 1, increasing=True)
    coefficients, *_ = np.linalg.lstsq(vandermonde, y, rcond=None)
    return coefficients / scale ** np.arange(degree + 1)


def fit_stage(name, x, y, degree=5, large=False):
    """Stage from samples of its transfer, fitted by least squares.

    A small-signal stage keeps the terms up to the cube, so the higher terms of
    the fit take up the large-signal shape without bending the low orders. A
    large-signal stage keeps them all, with the fitted range as its span.
    """
    if np.iscomplexobj(x) or np.iscomplexobj(y):
        raise ModelError(f"stage {name}: samples must be real envelopes")
    try:
        coefficients = fit_series(x, y, degree)
    except ModelError as error:
        raise ModelError(f"stage {name}: {error}") from None
    if large:
        return Stage(name, coefficients, span=float(np.max(np.abs(x))))
    return Stage(name, coefficients[:4])


def envelope(phasors, x):
    """Real envelopes of one node's LO phasors, in phase with their slope against x.

    Each node is turned by its own fixed phase, so a stage fitted from one node
    to the next keeps its sign. What lies in quadrature with the signal (AM-PM
    and the quadrature part of the LO feedthrough) is left out.
    """
    slope = fit_series(x, np.asarray(phasors, dtype=complex), 1)[1]
    if slope == 0:
        raise ModelError("the node's LO envelope does not follow the input")
    return np.real(np.asarray(phasors) * np.exp(-1j * np.angle(slope)))


def scaled(stage, factor):
    """The stage with its signal terms multiplied by a factor and its offset kept."""
    coefficients = [stage.a0] + [factor * value for value in stage.coefficients[1:]]
    return Stage(stage.name, coefficients, stage.span)


def harmonic_series(envelope_harmonics, amplitude):
    """a1, a2 and a3 of a stage driven by a clean tone, from its output envelope's harmonics.

    For y = a1 x + a2 x^2 + a3 x^3 and x = A cos(t), the envelope's harmonics
    are E1 = a1 A + (3/4) a3 A^3, E2 = a2 A^2 / 2 and E3 = a3 A^3 / 4 (Razavi,
    RF Microelectronics, 2nd ed., Section 2.2.1, Harmonic Distortion), signed
    against E1. Orders above the third are taken to be small at this amplitude.
    """
    if len(envelope_harmonics) != 3:
        raise ModelError("three envelope harmonics are needed")
    if not amplitude > 0:
        raise ModelError(f"tone amplitude {amplitude!r} must be positive")
    first, second, third = (float(value) for value in envelope_harmonics)
    if not all(math.isfinite(value) for value in (first, second, third)) or first == 0:
        raise ModelError(f"harmonics {envelope_harmonics!r} are not usable")
    a3 = 4 * third / amplitude**3
    a2 = 2 * second / amplitude**2
    a1 = (first - 0.75 * a3 * amplitude**3) / amplitude
    return a1, a2, a3


class Chain:
    """Stages in cascade, each stage's output the next stage's input."""

    def __init__(self, stages):
        if not stages:
            raise ModelError("the chain has no stages")
        self.stages = tuple(stages)

    def __call__(self, x):
        for stage in self.stages:
            x = stage(x)
        return x

    def series(self):
        """a0 to a3 of the whole chain about x = 0.

        Each stage's series is substituted into the next and cut at the cube,
        which leaves the low orders exact. The second-order terms of one stage
        and the next add to the third order (Razavi, RF Microelectronics,
        2nd ed., Section 2.2.5, Cascaded Nonlinear Stages).
        """
        total = self.stages[0].polynomial
        for stage in self.stages[1:]:
            total = stage.polynomial(total).cutdeg(3)
        coefficients = np.zeros(4)
        coefficients[:len(total.coef)] = total.coef[:4]
        return coefficients


# POWER AND AMPLITUDE

def emf_from_dbm(p_dbm, source_ohm=SOURCE_OHM):
    """Peak EMF of a matched source with the given available power: A^2 / (8 R) = P."""
    return 2 * math.sqrt(2 * source_ohm * 1e-3 * 10 ** (p_dbm / 10))


def dbm_from_emf(amplitude, source_ohm=SOURCE_OHM):
    return 10 * math.log10(amplitude**2 / (8 * source_ohm) / 1e-3)


def sideband_dbm(envelope, load_ohm=LOAD_OHM):
    """Power of one sideband into the load when the RF envelope has a tone of this peak.

    e(t) = E cos(w_if t) on the carrier cos(w_lo t) puts E/2 at each of w_lo +/- w_if.
    """
    if envelope == 0:
        return -math.inf
    return 10 * math.log10((envelope / 2) ** 2 / (2 * load_ohm) / 1e-3)


def carrier_dbm(amplitude, load_ohm=LOAD_OHM):
    """Power of a tone of this peak into the load."""
    if amplitude == 0:
        return -math.inf
    return 10 * math.log10(amplitude**2 / (2 * load_ohm) / 1e-3)


# GAIN AND COMPRESSION

def tone_response(chain, amplitude):
    """Peak of the fundamental out of the transfer for a tone of this peak (describing function)."""
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    output = chain(amplitude * np.cos(phase))
    return abs(2 * np.mean(output * np.exp(-1j * phase)))


def conversion_gain_db(chain, p_in_dbm):
    """One sideband at RFOUT over the available IF power, in dB."""
    amplitude = emf_from_dbm(p_in_dbm)
    return sideband_dbm(tone_response(chain, amplitude)) - p_in_dbm


def small_signal_gain_db(chain):
    a1 = chain.series()[1]
    return sideband_dbm(abs(a1) * 1.0) - dbm_from_emf(1.0)


class NoCompression(ModelError):
    """The gain stayed within 1 dB up to level_dbm, the last level that the fits cover."""

    def __init__(self, message, level_dbm):
        super().__init__(message)
        self.level_dbm = level_dbm


def input_p1db_dbm(chain, low_dbm=-60.0, high_dbm=20.0):
    """Available input power at which the gain has fallen 1 dB below its small-signal value.

    The gain is found on the whole cascaded series, so the even orders of one
    stage feeding the next count too. The search stops where a stage's input
    leaves its fitted span.
    """
    target = small_signal_gain_db(chain) - 1.0
    last = None
    bracket = None
    for level in np.arange(low_dbm, high_dbm + 0.125, 0.25):
        try:
            gain = conversion_gain_db(chain, level)
        except RangeError:
            break
        if gain <= target:
            if last is None:
                raise ModelError(f"the chain is compressed by 1 dB at {low_dbm} dBm already")
            bracket = [last, level]
            break
        last = level
    if last is None:
        raise ModelError(f"the chain's fits do not reach {low_dbm} dBm")
    if bracket is None:
        raise NoCompression(f"the chain does not compress by 1 dB up to {last:.2f} dBm", last)

    for _ in range(50):
        middle = 0.5 * sum(bracket)
        bracket[int(conversion_gain_db(chain, middle) <= target)] = middle
    return 0.5 * sum(bracket)


def iip3_dbm(chain):
    """Input third-order intercept, from the series about the operating point.

    Two tones of peak A give IM3 products of (3/4) |a3| A^3 against a1 A, which
    meet at A^2 = (4/3) |a1 / a3| (Razavi, RF Microelectronics, 2nd ed., Section
    2.2.4, Intermodulation). The power is the available power of one tone.
    """
    _, a1, _, a3 = chain.series()
    if a3 == 0:
        raise ModelError("the chain has no third-order term, so its IIP3 is unbounded")
    return dbm_from_emf(math.sqrt(4 / 3 * abs(a1 / a3)))


def two_tone(chain, p_tone_dbm):
    """One sideband of the wanted tone and of the lower IM3 product at RFOUT, in dBm, per tone.

    Tones at 4 and 5 cycles of a common period stand for f1 and f2, so IM3 at 2 f1 - f2
    lands on 3 cycles; the transfer is memoryless, so the spacing does not matter.
    """
    amplitude = emf_from_dbm(p_tone_dbm)
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    output = chain(amplitude * (np.cos(4 * phase) + np.cos(5 * phase)))
    spectrum = 2 * np.fft.rfft(output) / SAMPLES
    return sideband_dbm(abs(spectrum[4])), sideband_dbm(abs(spectrum[3]))


# LO FEEDTHROUGH

def lo_feedthrough(core_offset, gate_offset, core_gain, after_core):
    """LO at RFOUT, as a peak, from the core's two causes of an unbalanced drain current.

    core_offset is the primary's LO envelope with no voltage between the IF gates.
    It comes from the phase and amplitude imbalance of the LO at the upper gates
    and of the core's own halves, which a balanced core cancels at the primary.
    gate_offset is the balun's differential output with no IF, which the core
    converts as it converts the IF: core_gain volts of envelope per volt. The
    IF path's phase and amplitude imbalance leaves a common-mode IF at the gates,
    which the core turns into a common-mode sideband and not into LO, so it does
    not appear here. after_core is the transformer's and buffer's linear gain.
    Both terms are complex phasors at the primary.
    """
    return abs(after_core * (core_offset + core_gain * gate_offset))


def imbalance(positive, negative):
    """Amplitude imbalance in dB and phase error from 180 degrees of a differential pair of phasors."""
    if positive == 0 or negative == 0:
        raise ModelError("an LO gate carries no LO")
    ratio = positive / -negative
    return 20 * math.log10(abs(ratio)), math.degrees(np.angle(ratio))


# NOISE
#
# ngspice has no periodic noise analysis, so the RF output noise floor is an
# estimate from .noise: at the bias point for the IF path and for the noise
# already at RF, and at frozen LO phases for the core's own noise.

MIN_PHASES = 8  # below this the first harmonic of a modulation aliases onto the third


def thermal_density(resistance, temp_c):
    """4 k T R, in V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * resistance


def if_path_density(gain, gate_density):
    """Density at RFOUT at LO + f of a noise at the core's IF gates at the offset f.

    The noise of the IF source and of the balun reaches the core as the IF
    does, so it is converted as the IF is: an envelope gain of `gain` volts at
    RFOUT per volt between the IF gates puts gain^2 / 4 of the gates' density
    (V^2/Hz) at LO + f, half the envelope in each sideband.
    """
    for label, value in (("gain", gain), ("gate density", gate_density)):
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"noise: {label} {value!r} is not a finite, non-negative number")
    return gain**2 / 4 * gate_density


def phase_table(densities, name="phase table"):
    """Densities at frozen LO phases as an array of phases by sources, checked.

    Row j is the phase 2 pi j / N of the LO period, column s one noise source.
    """
    try:
        table = np.asarray(densities, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not a table of numbers") from None
    if table.ndim == 1:
        table = table[:, np.newaxis]
    if table.ndim != 2 or table.shape[1] == 0:
        raise ModelError(f"{name}: expected phases by sources, got shape {table.shape}")
    if table.shape[0] < MIN_PHASES:
        raise ModelError(f"{name}: {table.shape[0]} phases, at least {MIN_PHASES} are needed")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{name}: a density is not finite")
    if np.any(table < 0):
        raise ModelError(f"{name}: a density is negative")
    return table


def modulation_harmonics(densities):
    """Fourier coefficients H_k of each source's noise modulation h = sqrt(S) over the LO period.

    h(t) = sum over k of H_k exp(j k w_LO t); row k of the result is H_k for
    k = 0 to N/2, one column per source.
    """
    table = phase_table(densities)
    modulation = np.sqrt(table)
    return np.fft.rfft(modulation, axis=0) / table.shape[0]


def converted_density(white, flicker=None):
    """Density at LO + f of the core's noise, from its densities at frozen LO phases.

    ngspice has no periodic noise analysis, so this is an estimate from .noise.
    At each of N phases phi_j = 2 pi j / N the LO gates are held at their
    voltages at that instant and .noise gives S_s(phi_j), the density that
    source s (one device's channel, one resistor) puts into the core's output
    current at the offset f. Quasi-statically the source's output current is
    i_s(t) = h_s(t) n_s(t), with n_s stationary of unit density and
    h_s = sqrt(S_s(w_LO t)) >= 0, since each source reaches the output through
    its own cell and keeps its sign over the cycle. With
    h_s(t) = sum_k H_k exp(j k w_LO t), the density of i_s at LO + f is
    sum_k |H_k|^2 N_s(|f - (k - 1) f_LO|): the band at |f - (k - 1) f_LO|, moved
    by the k-th harmonic of the modulation (the cyclostationary sum; for k = 1
    and h = G cos(w_LO t) it is G^2 / 4, as for the IF). k = 0 is the noise
    that is at LO + f already, which the bias-point run at RF counts. For a
    white source every other band carries the same density, so the converted
    part is sum_{k != 0} |H_k|^2 = mean(h^2) - mean(h)^2 (Parseval), the
    variance of h over the cycle. A flicker source has density only in the
    band at f, so it is converted through k = 1 alone: |H_1|^2. Sources are
    independent, so their parts add.

    white and flicker are tables of phases by sources, in the output's units
    squared per Hz; the result is in the same units.
    """
    white = phase_table(white, "white phase table")
    modulation = np.sqrt(white)
    total = float(np.sum(np.mean(modulation**2, axis=0) - np.mean(modulation, axis=0) ** 2))
    if flicker is not None:
        flicker = phase_table(flicker, "flicker phase table")
        if flicker.shape[0] != white.shape[0]:
            raise ModelError(f"flicker phase table: {flicker.shape[0]} phases against {white.shape[0]}")
        total += float(np.sum(np.abs(modulation_harmonics(flicker)[1]) ** 2))
    return total


def density_dbm_hz(density, load_ohm=LOAD_OHM):
    """A density in V^2/Hz across the load as dBm/Hz."""
    if not math.isfinite(density) or density < 0:
        raise ModelError(f"noise: density {density!r} is not a finite, non-negative number")
    if density == 0:
        return -math.inf
    return 10 * math.log10(density / load_ohm / 1e-3)


def noise_floor_dbm_hz(parts, load_ohm=LOAD_OHM):
    """RF output noise floor at LO + f, in dBm/Hz, from each source's density at RFOUT.

    ngspice has no periodic noise analysis, so this is an estimate from .noise.
    parts maps each source (the IF source, the balun, the core, the
    transformer with the RF buffer) to its density at RFOUT in V^2/Hz. The
    sources are taken to be uncorrelated, so their densities add (Razavi,
    RF Microelectronics, 2nd ed., Section 6.1, on noise in mixers). Returns the
    floor and each part, in dBm/Hz.
    """
    if not parts:
        raise ModelError("noise: no sources")
    for label, value in parts.items():
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value < 0:
            raise ModelError(f"noise: {label} density {value!r} is not a finite, non-negative number")
    total = sum(parts.values())
    if total == 0:
        raise ModelError("noise: the output density is zero, so a noise source is missing")
    return density_dbm_hz(total, load_ohm), {label: density_dbm_hz(value, load_ohm)
                                             for label, value in parts.items()}


# WORST OVER RUNS

def worst(values, sense):
    """The worst (name, value) of a mapping of run names to figures: sense 'min' or 'max'."""
    if sense not in ("min", "max"):
        raise ModelError(f"sense {sense!r} must be 'min' or 'max'")
    if not values:
        raise ModelError("no runs to take the worst of")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"run {name}: figure {value!r} is not a finite number")
    pick = min if sense == "min" else max
    name = pick(values, key=values.get)
    return name, values[name]

"""The core's converted noise from a seeded transient, against the model's frozen-phase estimate.

ngspice has no periodic noise analysis, so the model bench estimates the
core's converted noise from .noise at frozen LO phases (model.converted_density).
This check, run once outside CI by `make noise-check`, puts that estimate
against a transient of the whole circuit with its LO running:

- .noise of the core alone at the model bench's frozen phases gives each core
  device's density at the output at each phase; a 1 GOhm probe resistor across
  each device's channel gives the transfer |T(phi)| of a current there, so the
  device's own noise current is S(phi) / |T(phi)|^2, its white and its flicker
  part apart;
- the transient (benches/noise_check.sp) injects across each device's channel
  a current a(t) n(t): n a seeded trrandom Gaussian, a(t) the square root of
  that noise current over the LO period, as a Fourier series in time. Each
  source is SCALE times the device's own in power, to stand well above the LO's
  line and the transient's own error;
- the baseband run's sources pass below 300 MHz only, white and flicker each
  at their density at 10 MHz, so only the band at f reaches LO + f: the
  estimate is |H_1|^2 of each source's modulation. The 2 LO run's white
  sources sit in a band about 2 LO, which reaches LO + f through the first and
  third harmonics: |H_1|^2 + |H_3|^2. Together they cover the white part's
  largest terms and the flicker part, the model's whole converted figure but
  the bands at LO - f and 3 LO + f;
- the density at RFOUT is read by Welch's method over 6 to 30 MHz either side
  of the LO, each bin divided by the sources' filter there, and set against the
  estimate through the transimpedance that the model bench uses.
"""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from aldex import model, model_bench, tones
from aldex.model import ModelError
from aldex.model_bench import BenchError

DECK = Path("benches/noise_check.sp")
PROBE_OHM = 1e9
CELLS = {"a": "outp", "b": "outp", "c": "outn", "d": "outn"}  # the port that each cell drives
CORE_PORTS = {"outp": "cpp", "outn": "cpn"}  # in model_bench.frozen_deck
TOP_PORTS = {"outp": "xdut.prip", "outn": "xdut.prin"}
HOLD = 50 * model_bench.STEP  # trrandom's hold, a breakpoint each: 0.5 ns, 0.07 % down at 30 MHz
CORNER_HZ = 300e6  # the sources' two poles
SCALE = 100.0  # injected power over the devices' own
START = 20e-9  # the LO tanks settle
SEGMENT = 1e-6  # Welch segment, 1 MHz bins
SEGMENTS = 5  # half-overlapping
BAND = (6e6, 30e6)  # either side of the LO
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


# DEVICES

def positions():
    """Each device position, by name: its channel's nodes in the core alone and in the whole circuit."""
    places = {}
    for cell, port in CELLS.items():
        places[f"l{cell}"] = ((f"xcore.m{cell}", "0"), (f"xdut.xcore.m{cell}", "0"))
        places[f"u{cell}"] = ((CORE_PORTS[port], f"xcore.m{cell}"), (TOP_PORTS[port], f"xdut.xcore.m{cell}"))
    return places


def core_devices(netlist):
    """The noise-source prefix of each core transistor at each position, from the netlist's aldex_core.

    A lower device's channel joins its middle node to VSS, an upper device's its
    port to its middle node; the dummies join a node to itself.
    """
    lines = Path(netlist).read_text(errors="replace").splitlines()
    devices = {name: [] for name in positions()}
    inside = False
    for line in lines:
        tokens = line.lower().split()
        if not tokens:
            continue
        if tokens[0] == ".subckt":
            inside = tokens[1:2] == ["aldex_core"]
            continue
        if not inside or not tokens[0].startswith("x") or len(tokens) < 6 or "fet" not in tokens[5]:
            continue
        channel = {tokens[1], tokens[3]}
        for cell, port in CELLS.items():
            if channel == {f"m{cell}", "vss"}:
                devices[f"l{cell}"].append(f"xcore.{tokens[0]}.")
            elif channel == {port, f"m{cell}"}:
                devices[f"u{cell}"].append(f"xcore.{tokens[0]}.")
    missing = [name for name, found in devices.items() if not found]
    if missing:
        raise BenchError(f"{netlist}: no aldex_core transistor at {', '.join(missing)}")
    return devices


def probes():
    return "\n".join(f"RPROBE_{name} {nodes[0]} {nodes[1]} {PROBE_OHM:g}"
                     for name, (nodes, _) in positions().items())


def device_tables(names, white, flicker, devices, temp_c):
    """Each position's white and flicker density at the output, and its transfer squared, by phase."""
    probe_current = 4 * model.BOLTZMANN * (temp_c + model.KELVIN) / PROBE_OHM
    tables = {}
    for position, prefixes in devices.items():
        probe = names.index(f"rprobe_{position}")
        columns = [index for index, name in enumerate(names) if name.startswith(tuple(prefixes))]
        if not columns:
            raise BenchError(f"no noise source of {position} ({', '.join(prefixes)}) in the frozen runs")
        transfer = (white[:, probe] + flicker[:, probe]) / probe_current
        if not np.all(transfer > 0):
            raise BenchError(f"the probe at {position} reaches no output")
        tables[position] = (white[:, columns].sum(axis=1), flicker[:, columns].sum(axis=1), transfer)
    return tables


# SOURCES

def fourier(samples):
    """a0, then (c_k, theta_k) with samples = a0 + sum c_k cos(k phi + theta_k) at phi = 2 pi j / N."""
    count = len(samples)
    spectrum = np.fft.rfft(samples) / count
    terms = [(2 * abs(value), float(np.angle(value))) for value in spectrum[1:]]
    if count % 2 == 0:
        terms[-1] = (float(spectrum[-1].real), 0.0)  # the Nyquist term is real and counted once
    return float(spectrum[0].real), terms


def series(samples):
    """The modulation as an expression of time, the LO's phase taken from time zero."""
    a0, terms = fourier(samples)
    omega = 2 * math.pi * model_bench.F_LO
    parts = [f"{a0:.9e}"]
    for order, (size, phase) in enumerate(terms, start=1):
        parts.append(f"{size:.9e}*cos({order * omega:.9e}*time{phase:+.9f})")
    return " + ".join(parts)


def amplitude(density):
    """Scale of a unit trrandom for a one-sided density: held for HOLD it has 2 HOLD per Hz."""
    return np.sqrt(SCALE * density / (2 * HOLD))


def sources(tables, kind):
    """noise_sources.spice: the injected currents of one run, 'baseband' or 'twolo'."""
    lines = [f"* Generated by aldex/noise_check.py: {kind} run, {SCALE:g} times the devices' noise power"]
    omega2 = 2 * 2 * math.pi * model_bench.F_LO
    for position, (white, flicker, transfer) in tables.items():
        nodes = positions()[position][1]
        parts = [("w", white)] + ([("f", flicker)] if kind == "baseband" else [])
        for part, density in parts:
            modulation = series(amplitude(density / transfer))
            name = f"{position}_{part}"
            if kind == "baseband":
                lines += [f"XN_{name} n_{name} baseband_noise ts={HOLD:.9e} fc={CORNER_HZ:g}",
                          f"B_{name} {nodes[0]} {nodes[1]} i=v(n_{name})*({modulation})"]
            else:
                lines += [f"XN_{name}_i n_{name}_i baseband_noise ts={HOLD:.9e} fc={CORNER_HZ:g}",
                          f"XN_{name}_q n_{name}_q baseband_noise ts={HOLD:.9e} fc={CORNER_HZ:g}",
                          f"B_{name} {nodes[0]} {nodes[1]} i=sqrt(2)*(v(n_{name}_i)*cos({omega2:.9e}*time)"
                          f"+v(n_{name}_q)*sin({omega2:.9e}*time))*({modulation})"]
    return "\n".join(lines) + "\n"


def deck(run, top, gate_cm, kind):
    if not DECK.is_file():
        raise BenchError(f"{DECK} not found (the check runs from the project's root)")
    title, _, body = DECK.read_text().partition("\n")
    stop = START + SEGMENT * (SEGMENTS + 1) / 2
    body = (body.replace("@STEP@", f"{model_bench.STEP:.9e}").replace("@STOP@", f"{stop:.9e}")
            .replace("@SOURCES@", f"{kind}_sources.spice").replace("@WAVE@", f"{kind}.txt"))
    return f"""{title}
.include {run.header}
.include {run.netlist}
.include {top}
.param gate_cm={gate_cm:.9f}
{body}"""


# ESTIMATES AND READING

def harmonic_power(densities, order):
    return float(np.sum(np.abs(model.modulation_harmonics(densities)[order]) ** 2))


def estimates(tables):
    """Converted density of the injected sources per run, and the model's for the same devices, in A^2/Hz."""
    white = np.column_stack([table[0] for table in tables.values()])
    flicker = np.column_stack([table[1] for table in tables.values()])
    return {
        "baseband": harmonic_power(white, 1) + harmonic_power(flicker, 1),
        "twolo": harmonic_power(white, 1) + harmonic_power(white, 3),
        "model": model.converted_density(white, flicker),
    }


def source_filter(offset):
    """Power response of the sources' two poles and trrandom's hold at an offset from the band's centre."""
    return np.sinc(offset * HOLD) ** 2 / (1 + (offset / CORNER_HZ) ** 2) ** 2


def band_density(path):
    """Mean one-sided density of RFOUT, V^2/Hz, over BAND either side of the LO, divided by the sources' filter."""
    waveform = tones.read_wrdata(path)
    first = int(round((START - waveform.time[0]) / waveform.step))
    length = int(round(SEGMENT / waveform.step))
    hop = length // 2
    if first < 0 or first + hop * (SEGMENTS + 1) > len(waveform.value):
        raise BenchError(f"{path}: {waveform.time[-1]:.4g} s is too short for {SEGMENTS} segments")
    phase = 2 * np.pi * np.arange(length) / length
    window = sum(((-1) ** order) * size * np.cos(order * phase) for order, size in enumerate(BLACKMAN_HARRIS))
    frequencies = np.fft.rfftfreq(length, waveform.step)
    offsets = np.abs(frequencies - model_bench.F_LO)
    chosen = (offsets >= BAND[0]) & (offsets <= BAND[1])
    spectra = []
    for segment in range(SEGMENTS):
        samples = waveform.value[first + segment * hop:first + segment * hop + length]
        spectrum = np.fft.rfft((samples - samples.mean()) * window)
        spectra.append(2 * np.abs(spectrum) ** 2 * waveform.step / np.sum(window**2))
    density = np.mean(spectra, axis=0)[chosen] / source_filter(offsets[chosen])
    return float(np.mean(density)), int(np.count_nonzero(chosen))


def dbm_hz(density):
    return model.density_dbm_hz(density)


def main():
    try:
        run = model_bench.environment()
        top = model_bench.top_level(run.folder)
        driven = model_bench.gates_driven(top)
        small = model_bench.echoed(model_bench.simulate(run.folder, "bias",
                                                        model_bench.small_signal_deck(run, top)), "bias.log")
        gate_cm, = model_bench.required(small, ["gate_cm"], "bias.log")

        # The LO gates' cycle at rest, and the transimpedance from the primary to RFOUT
        model_bench.simulate(run.folder, "stages", model_bench.stages_deck(run, driven, gate_cm))
        _, cycle = model_bench.read_staircase(run.folder / "stages.txt")
        model_bench.simulate(run.folder, "buffer", model_bench.buffer_tone_deck(run, driven, gate_cm))
        drive, harmonics = model_bench.read_buffer(run.folder / "buffer.txt")
        transimpedance = drive / model_bench.BUFFER_TONE_A * model.harmonic_series(harmonics, drive)[0]

        # The core's devices at the frozen phases, with a probe across each channel
        model_bench.simulate(run.folder, "frozen", model_bench.frozen_deck(run, small, cycle, probes()))
        names, white, flicker = model_bench.read_phase_table(run.folder)
        tables = device_tables(names, white, flicker, core_devices(run.netlist), run.temp_c)
        core = [index for index, name in enumerate(names) if not name.startswith("rprobe_")]
        bench_figure = transimpedance**2 * model.converted_density(white[:, core], flicker[:, core])
        expected = {name: transimpedance**2 * value for name, value in estimates(tables).items()}

        runs = ("baseband", "twolo")
        for kind in runs:
            (run.folder / f"{kind}_sources.spice").write_text(sources(tables, kind))
        with ThreadPoolExecutor(len(runs)) as pool:
            list(pool.map(lambda kind: model_bench.simulate(run.folder, kind, deck(run, driven, gate_cm, kind)),
                          runs))
        measured = {}
        for kind in runs:
            density, bins = band_density(run.folder / f"{kind}.txt")
            measured[kind] = density / SCALE
    except (BenchError, ModelError, tones.WaveformError) as error:
        print(f"noise check: {error}", file=sys.stderr)
        return 1

    figures = {}
    for kind in runs:
        figures[f"{kind}_transient_dbm_hz"] = dbm_hz(measured[kind])
        figures[f"{kind}_estimate_dbm_hz"] = dbm_hz(expected[kind])
        figures[f"{kind}_error_db"] = 10 * math.log10(measured[kind] / expected[kind])
    figures["devices_converted_dbm_hz"] = dbm_hz(expected["model"])
    figures["core_converted_dbm_hz"] = dbm_hz(bench_figure)
    figures["band_bins"] = bins
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

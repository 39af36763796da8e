import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aldex import model, tones
from aldex.model import ModelError

TOP = Path("spice/aldex.spice")
F_LO = 2.44e9
F_IF = 10e6
P_CHAIN_DBM = -25.0
LO_PERIOD = 1 / F_LO
STEP = LO_PERIOD / 40

# Balun: static sweeps of the IF EMF about its common mode, a narrow one for the
# small-signal series and a wide one, to -6.5 dBm, for compression
BALUN_NARROW_V = 0.1
BALUN_NARROW_STEP_V = 0.005
BALUN_WIDE_V = 0.3
BALUN_WIDE_STEP_V = 0.01
BALUN_NARROW_DEGREE = 7
BALUN_WIDE_DEGREE = 9

# Core: a clean 10 MHz tone between the IF gates, for the small-signal series
CORE_TONE_V = 0.15  # peak, differential

# RF buffer: a clean double-sideband current into the primary, the IF gates at rest
BUFFER_TONE_A = 0.3e-3  # peak of the envelope
BUFFER_SECONDARY_V = (0.05, 0.2)  # envelope peak that the drive must give
TONE_START = 20e-9
TONE_STOP = 120e-9

# Core: staircase of the differential IF gate voltage, each level held for whole
# LO periods and read over the last five, after the tanks have settled
LEVELS_V = [0.0, 0.05, -0.05, 0.1, -0.1, 0.15, -0.15, 0.2, -0.2, 0.3, -0.3, 0.45, -0.45, 0.6, -0.6,
            0.75, -0.75, 0.9, -0.9, 0.0]
FIRST_HOLD = 30  # LO periods, from the operating point with the LO off
HOLD = 20
WINDOW = 5
RAMP = 0.2e-9
SETTLE_FRACTION = 0.01  # of the largest RFOUT envelope, window against the one before
LARGE_DEGREE = 7  # core and RF buffer over the whole staircase

# Chain run: as the up-conversion bench, one IF period after 20 ns
CHAIN_START = 20e-9
CHAIN_STOP = 120e-9

NOISE_OFFSET = F_IF  # from the LO
POLY_NOISE_LIMITS = (0.8, 1.25)  # measured over 4 k T R
POLY_TEST_CURRENT = 10e-6

CURVE_LEVELS_DBM = np.arange(-40.0, -4.5, 0.5)

# stages.txt columns
STAGE_NODES = ["v(xdut.prip)", "v(xdut.prin)", "v(xdut.sech)", "v(xdut.vrfb)", "v(rfout)",
               "v(xdut.xcore.lgp)", "v(xdut.xcore.lgn)"]
PRIMARY_P, PRIMARY_N, SECONDARY, SECONDARY_COLD, RFOUT, LO_GATE_P, LO_GATE_N = range(len(STAGE_NODES))

ECHO = re.compile(r"^MODEL (\w+) (\S+)\s*$")
FAILURES = ("transient op finished", "timestep too small", "simulation(s) aborted", "singular matrix",
            "fatal", "no such vector", "could not find")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    folder: Path
    header: Path
    netlist: Path
    temp_c: float
    if_cm: float


# DECKS

def environment():
    values = {}
    # SPICE_USERINIT_DIR brings signoff's start-up file, whose compatibility mode the kit needs
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_IF_CM",
                 "SPICE_USERINIT_DIR"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; the model runs under signoff")
        values[name] = value
    try:
        temp_c = float(values["SIGNOFF_TEMP"])
        if_cm = float(values["SIGNOFF_IF_CM"])
    except ValueError:
        raise BenchError("SIGNOFF_TEMP or SIGNOFF_IF_CM is not a number") from None
    run = Run(Path(values["SIGNOFF_DIR"]), Path(values["SIGNOFF_HEADER"]),
              Path(values["SIGNOFF_NETLIST"]), temp_c, if_cm)
    for path in (run.header, run.netlist):
        if not path.is_file():
            raise BenchError(f"{path} not found")
    return run


def top_level(folder):
    """The top level without its block files, which signoff's netlist brings."""
    if not TOP.is_file():
        raise BenchError(f"{TOP} not found (the model runs from the project's root)")
    lines = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    path = folder / "top.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def gates_driven(top):
    """The top level with the core's IF gates as ports and the balun on its own outputs.

    The balun stays in place, so the bias block carries its usual load, but it
    drives only its own feedback nodes.
    """
    lines = top.read_text().splitlines()
    subckt = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt aldex ")]
    balun = [index for index, line in enumerate(lines) if line.split()[:1] == ["XBALUN"]]
    if len(subckt) != 1 or len(balun) != 1:
        raise BenchError(f"{top}: expected one .subckt aldex and one XBALUN, found {len(subckt)} and {len(balun)}")
    lines[subckt[0]] += " IFGP IFGN"
    tokens = lines[balun[0]].split()
    if tokens[5:9] != ["IFGP", "IFGN", "IFGP", "IFGN"]:
        raise BenchError(f"{top}: the balun does not drive IFGP and IFGN as expected: {lines[balun[0]]}")
    tokens[5:9] = ["BALP", "BALN", "BALP", "BALN"]
    lines[balun[0]] = " ".join(tokens)
    path = top.with_name("top_gates.spice")
    path.write_text("\n".join(lines) + "\n")
    return path


def fixture(run, top, if_source, load="RLOAD rfout 0 50", ports=""):
    return f"""\
.include {run.header}
.include {run.netlist}
.include {top}
.param f_lo={F_LO}

* SUPPLY AND REFERENCE
VDD vdd 0 {{vdd}}
VREF vref 0 {{vdd}}
IB vref ibias 50u
VPD pds 0 0
RPD pds pd 1k

* IF, SINGLE-ENDED THROUGH 50 OHM
{if_source}
RIFP ifps ifp 50
VIFN ifns 0 {{if_cm}}
RIFN ifns ifn 50

* LO, 0 DBM FROM 100 OHM DIFFERENTIAL
VLOP lops 0 dc 0 sin(0 0.4472 {{f_lo}})
RLOP lops lop 50
VLON lons 0 dc 0 sin(0 -0.4472 {{f_lo}})
RLON lons lon 50

{load}
XDUT vdd 0 ifp ifn lop lon rfout ibias pd {ports} aldex
"""


def transient(stop, waveform, nodes):
    """The control block of a run under the LO: the transient on the LO's grid, written out resampled."""
    return f""".save {nodes}

.control
set num_threads=1
tran {STEP:.9e} {stop:.9e} 0 {STEP:.9e}
linearize {nodes}
wrdata {waveform} {nodes}
.endc
.end
"""


def small_signal_deck(run, top):
    """Operating point, the balun's static sweep and AC gain, the two noise densities and the poly check."""
    if_source = "VIFP ifps 0 dc {if_cm} ac 1"
    narrow = (run.if_cm - BALUN_NARROW_V, run.if_cm + BALUN_NARROW_V, BALUN_NARROW_STEP_V)
    wide = (run.if_cm - BALUN_WIDE_V, run.if_cm + BALUN_WIDE_V, BALUN_WIDE_STEP_V)
    return f"""ALDEX model, bias-point runs
{fixture(run, top, if_source, load="RLOAD rfout 0 50 noisy=0")}
* MIDDLE NODES, SUMMED AS THE LO CONVERTS THEM
BMID mid 0 v=v(xdut.xcore.ma)-v(xdut.xcore.mb)+v(xdut.xcore.mc)-v(xdut.xcore.md)

* POLY RESISTOR ALONE
IPOLY 0 poly dc {POLY_TEST_CURRENT} ac 1
XPOLY poly 0 0 sky130_fd_pr__res_high_po_0p69 L=20

.control
set num_threads=1
op
let poly_ohm = v(poly)/{POLY_TEST_CURRENT}
let gate_cm = (v(xdut.ifgp) + v(xdut.ifgn))/2
let gate_offset = v(xdut.ifgp) - v(xdut.ifgn)
echo "MODEL poly_ohm $&poly_ohm"
echo "MODEL gate_cm $&gate_cm"
echo "MODEL gate_offset $&gate_offset"

dc vifp {narrow[0]:.6f} {narrow[1]:.6f} {narrow[2]}
let gates = v(xdut.ifgp) - v(xdut.ifgn)
wrdata balun_narrow.txt gates
dc vifp {wide[0]:.6f} {wide[1]:.6f} {wide[2]}
let gates = v(xdut.ifgp) - v(xdut.ifgn)
wrdata balun_wide.txt gates

ac dec 1 1k {F_IF}
let balun = mag(v(xdut.ifgp) - v(xdut.ifgn))
let balun_low = balun[0]
let balun_if = balun[4]
echo "MODEL balun_low $&balun_low"
echo "MODEL balun_if $&balun_if"

noise v(mid) vifp lin 1 {NOISE_OFFSET} {NOISE_OFFSET}
let middle_input_density = inoise_spectrum
echo "MODEL middle_input_density $&middle_input_density"

noise v(rfout) vifp lin 1 {F_LO + NOISE_OFFSET} {F_LO + NOISE_OFFSET}
let direct_density = onoise_spectrum
echo "MODEL direct_density $&direct_density"

noise v(poly) ipoly lin 1 1meg 1meg
let poly_density = onoise_spectrum
echo "MODEL poly_density $&poly_density"
.endc
.end
"""


def staircase():
    """PWL points of the IF gates' differential voltage, and each level's hold end."""
    points = [(0.0, 0.0)]
    ends = []
    time = FIRST_HOLD * LO_PERIOD
    ends.append(time)
    for previous, level in zip(LEVELS_V, LEVELS_V[1:]):
        points.append((time, previous))
        points.append((time + RAMP, level))
        time += HOLD * LO_PERIOD
        ends.append(time)
    points.append((time, LEVELS_V[-1]))
    return points, ends


def stages_deck(run, top, gate_cm):
    points, ends = staircase()
    positive = " ".join(f"{t:.6e} {gate_cm + v / 2:.6f}" for t, v in points)
    negative = " ".join(f"{t:.6e} {gate_cm - v / 2:.6f}" for t, v in points)
    if_source = "VIFP ifps 0 {if_cm}"
    nodes = " ".join(STAGE_NODES)
    return f"""ALDEX model, core, transformer and RF buffer under the LO, IF gates stepped
{fixture(run, top, if_source, ports="ifgp ifgn")}
* IF GATES
VGP ifgp 0 pwl({positive})
VGN ifgn 0 pwl({negative})
{transient(ends[-1], "stages.txt", nodes)}"""


def core_tone_deck(run, top, gate_cm):
    nodes = " ".join(STAGE_NODES)
    half = CORE_TONE_V / 2
    return f"""ALDEX model, core, transformer and RF buffer under the LO, a tone between the IF gates
{fixture(run, top, "VIFP ifps 0 {if_cm}", ports="ifgp ifgn")}
* IF GATES, A COSINE
VGP ifgp 0 dc {gate_cm:.6f} sin({gate_cm:.6f} {half} {F_IF} 0 0 90)
VGN ifgn 0 dc {gate_cm:.6f} sin({gate_cm:.6f} {-half} {F_IF} 0 0 90)
{transient(TONE_STOP, "tone.txt", nodes)}"""


def buffer_tone_deck(run, top, gate_cm):
    """The transformer and RF buffer driven at the primary, with the core at rest in place."""
    nodes = " ".join(STAGE_NODES)
    return f"""ALDEX model, transformer and RF buffer under a double-sideband current at the primary
{fixture(run, top, "VIFP ifps 0 {if_cm}", ports="ifgp ifgn")}
* IF GATES AT REST
VGP ifgp 0 {gate_cm:.6f}
VGN ifgn 0 {gate_cm:.6f}

* DOUBLE-SIDEBAND DRIVE
BRF xdut.prip xdut.prin i={BUFFER_TONE_A}*cos(2*pi*{F_IF}*time)*cos(2*pi*{F_LO}*time)
{transient(TONE_STOP, "buffer.txt", nodes)}"""


def chain_deck(run, top):
    amplitude = model.emf_from_dbm(P_CHAIN_DBM)
    if_source = f"VIFP ifps 0 dc {{if_cm}} sin({{if_cm}} {amplitude:.6e} {F_IF})"
    return f"""ALDEX model, whole circuit at {P_CHAIN_DBM} dBm
{fixture(run, top, if_source)}
{transient(CHAIN_STOP, "chain.txt", "v(rfout)")}"""


def simulate(folder, name, deck):
    """Run one deck in the run folder; any ngspice failure stops the bench."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{log}: ngspice exited with {result.returncode}")
    for line in text.lower().splitlines():
        if line.lstrip().startswith("error") or any(word in line for word in FAILURES):
            raise BenchError(f"{log}: {line.strip()}")
    return text


def echoed(text, source):
    values = {}
    for line in text.splitlines():
        match = ECHO.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: '{line.strip()}' carries no number") from None
    return values


def required(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source}: no value for {', '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]):
            raise BenchError(f"{source}: {name} = {values[name]} is not finite")
    return [values[name] for name in names]


# STAIRCASE READING

def phasors(waveform, start, stop):
    """DC level and LO phasor of a window, with the phase taken from time zero."""
    first = int(round((start - waveform.time[0]) / waveform.step))
    last = int(round((stop - waveform.time[0]) / waveform.step))
    return waveform.value[first:last].mean(), phasor(waveform, F_LO, start, stop)


def read_table(path, columns):
    """Sweep and value columns of a wrdata file of a DC sweep."""
    if not path.is_file():
        raise BenchError(f"{path} not found")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 2 * columns:
            raise BenchError(f"{path} line {number}: {len(tokens)} columns, expected {2 * columns}")
        rows.append([tones.parse_number(token, path, number, BenchError) for token in tokens])
    if len(rows) < 12:
        raise BenchError(f"{path}: {len(rows)} rows, too few to fit")
    table = np.array(rows)
    return table[:, 0], table[:, 1::2]


def read_staircase(path):
    """Each level's LO phasors of the primary, secondary, RFOUT and LO gates."""
    columns = tones.read_wrdata_columns(path, len(STAGE_NODES))
    _, ends = staircase()
    rows = []
    settle = []
    for end in ends:
        window = (end - WINDOW * LO_PERIOD, end)
        before = (end - 2 * WINDOW * LO_PERIOD, end - WINDOW * LO_PERIOD)
        reading = [phasors(column, *window) for column in columns]
        earlier = phasors(columns[RFOUT], *before)[1]
        rows.append({
            "primary": reading[PRIMARY_P][1] - reading[PRIMARY_N][1],
            "secondary": reading[SECONDARY][1] - reading[SECONDARY_COLD][1],
            "rfout": reading[RFOUT][1],
            "lo_gate_p": reading[LO_GATE_P][1],
            "lo_gate_n": reading[LO_GATE_N][1],
        })
        settle.append(abs(reading[RFOUT][1] - earlier))
    largest = max(abs(row["rfout"]) for row in rows)
    worst = int(np.argmax(settle))
    if settle[worst] > SETTLE_FRACTION * largest:
        raise BenchError(
            f"{path}: RFOUT still moves by {100 * settle[worst] / largest:.2f} % of its largest "
            f"envelope at level {worst} ({LEVELS_V[worst]} V); hold the levels longer")
    return rows


def envelope_harmonics(waveform, orders=(1, 2, 3)):
    """Each envelope harmonic of the IF on the LO carrier, signed against the first.

    E cos(k w_if t) on the carrier puts E/2 at LO + k IF and at LO - k IF with
    the carrier's phase. The two are added, so the first-order phase slope of
    the tanks across the band cancels.
    """
    def line(frequency):
        return phasor(waveform, frequency, TONE_START, TONE_STOP)

    sums = {order: line(F_LO + order * F_IF) + line(F_LO - order * F_IF) for order in orders}
    if abs(sums[1]) == 0:
        raise BenchError(f"{waveform.source}: no IF on the LO")
    turn = np.exp(-1j * np.angle(sums[1]))
    return [float(np.real(sums[order] * turn)) for order in orders]


def phasor(waveform, frequency, start, stop):
    """Peak phasor of one tone over a window of whole periods, with the phase taken from time zero."""
    first = int(round((start - waveform.time[0]) / waveform.step))
    last = int(round((stop - waveform.time[0]) / waveform.step))
    if first < 0 or last > len(waveform.time) or last - first < 2:
        raise BenchError(f"{waveform.source}: window {start:.4g} to {stop:.4g} s is not in the data")
    cycles = (last - first) * waveform.step * frequency
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise BenchError(f"{waveform.source}: the window holds {cycles:.4f} periods of {frequency:.6g} Hz")
    time = waveform.time[first:last]
    return 2 * np.mean(waveform.value[first:last] * np.exp(-2j * np.pi * frequency * time))


def difference(first, second):
    return tones.Waveform(first.time, first.value - second.value, first.step, first.tolerance, first.source)


def read_tone(path):
    """Envelope harmonics at the primary, and the transformer's gain, from the tone run."""
    columns = tones.read_wrdata_columns(path, len(STAGE_NODES))
    primary = difference(columns[PRIMARY_P], columns[PRIMARY_N])
    secondary = difference(columns[SECONDARY], columns[SECONDARY_COLD])
    harmonics = envelope_harmonics(primary)
    transformer = envelope_harmonics(secondary, (1,))[0] / harmonics[0]
    return harmonics, transformer


def read_buffer(path):
    """The RF buffer's drive, the secondary's envelope peak, and its output harmonics."""
    columns = tones.read_wrdata_columns(path, len(STAGE_NODES))
    secondary = difference(columns[SECONDARY], columns[SECONDARY_COLD])
    drive = envelope_harmonics(secondary, (1,))[0]
    if not BUFFER_SECONDARY_V[0] <= drive <= BUFFER_SECONDARY_V[1]:
        raise BenchError(f"{path}: the secondary's envelope is {drive:.4g} V, outside {BUFFER_SECONDARY_V} V")
    return drive, envelope_harmonics(columns[RFOUT])


# MODEL

def build_chains(narrow, wide, rows, harmonics, transformer_gain, buffer_drive, buffer_harmonics,
                 balun_if_ratio):
    """The small-signal chain, and the large-signal chain for compression."""
    gates = np.array(LEVELS_V)
    nodes = {name: model.envelope([row[name] for row in rows], gates)
             for name in ("primary", "secondary", "rfout")}

    balun = model.scaled(model.fit_stage("balun", *narrow, BALUN_NARROW_DEGREE), balun_if_ratio)
    a1, a2, a3 = model.harmonic_series(harmonics, CORE_TONE_V)
    core = model.Stage("core", [nodes["primary"][0], a1, a2, a3])
    transformer = model.Stage("transformer", [0.0, transformer_gain])
    b1, b2, b3 = model.harmonic_series(buffer_harmonics, buffer_drive)
    buffer = model.Stage("rf_buffer", [nodes["rfout"][0], b1, b2, b3])
    small = model.Chain([balun, core, transformer, buffer])

    large = model.Chain([
        model.scaled(model.fit_stage("balun", *wide, BALUN_WIDE_DEGREE, large=True), balun_if_ratio),
        model.fit_stage("core", gates, nodes["primary"], LARGE_DEGREE, large=True),
        transformer,
        model.fit_stage("rf_buffer", nodes["secondary"], nodes["rfout"], LARGE_DEGREE, large=True),
    ])
    return small, large


def feedthrough(rows, gate_offset):
    """LO at RFOUT from the core's offset and the IF gates' offset, and the LO gates' imbalance."""
    rest = [row for row, level in zip(rows, LEVELS_V) if level == 0]
    near = np.abs(np.array(LEVELS_V)) <= 0.2
    gates = np.array(LEVELS_V)[near]
    primary = np.array([row["primary"] for row in rows])[near]
    rfout = np.array([row["rfout"] for row in rows])[near]

    core_series = model.fit_series(gates, primary, 3)
    after_core = model.fit_series(gates, rfout, 3)[1] / core_series[1]
    lo_peak = model.lo_feedthrough(core_series[0], gate_offset, core_series[1], after_core)
    gate_p = np.mean([row["lo_gate_p"] for row in rest])
    gate_n = np.mean([row["lo_gate_n"] for row in rest])
    imbalance_db, phase_deg = model.imbalance(gate_p, gate_n)
    return lo_peak, imbalance_db, phase_deg


def write_curves(chain, large, path):
    """One-tone output of the large-signal chain, and the two-tone wanted and IM3 outputs of the
    small-signal series, per tone. Each column stops where its description does: the large-signal
    chain where its fits end, the series where it strays 1 dB from linear."""
    lines = ["pin_dbm,one_tone_dbm,fund_dbm,im3_dbm"]
    gain = model.small_signal_gain_db(chain)
    counts = [0, 0]
    for level in CURVE_LEVELS_DBM:
        try:
            one_tone = f"{model.conversion_gain_db(large, level) + level:.4f}"
            counts[0] += 1
        except model.RangeError:
            one_tone = ""
        fund, im3 = model.two_tone(chain, level)
        series = ""
        if abs(fund - level - gain) <= 1.0:
            series = f"{fund:.4f},{im3:.4f}"
            counts[1] += 1
        lines.append(f"{level:.2f},{one_tone},{series or ','}")
    if min(counts) < 11:
        raise BenchError(f"{path}: the model covers too few levels for the curves")
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        run = environment()
        top = top_level(run.folder)

        small = echoed(simulate(run.folder, "bias", small_signal_deck(run, top)), "bias.log")
        (poly_ohm, gate_cm, gate_offset, balun_low, balun_if, middle_density, direct_density,
         poly_density) = required(small, ["poly_ohm", "gate_cm", "gate_offset", "balun_low", "balun_if",
                                          "middle_input_density", "direct_density", "poly_density"], "bias.log")
        poly_ratio = poly_density**2 / model.thermal_density(poly_ohm, run.temp_c)
        if not POLY_NOISE_LIMITS[0] <= poly_ratio <= POLY_NOISE_LIMITS[1]:
            raise BenchError(f"res_high_po makes {poly_ratio:.3g} of its 4 k T R in .noise")
        if not balun_low > 0:
            raise BenchError("the balun passes no IF in the AC run")

        narrow = read_table(run.folder / "balun_narrow.txt", 1)
        wide = read_table(run.folder / "balun_wide.txt", 1)
        driven = gates_driven(top)
        simulate(run.folder, "tone", core_tone_deck(run, driven, gate_cm))
        harmonics, transformer_gain = read_tone(run.folder / "tone.txt")
        simulate(run.folder, "buffer", buffer_tone_deck(run, driven, gate_cm))
        buffer_drive, buffer_harmonics = read_buffer(run.folder / "buffer.txt")
        simulate(run.folder, "stages", stages_deck(run, driven, gate_cm))
        rows = read_staircase(run.folder / "stages.txt")
        chain, large = build_chains((narrow[0] - run.if_cm, narrow[1][:, 0]), (wide[0] - run.if_cm, wide[1][:, 0]),
                                    rows, harmonics, transformer_gain, buffer_drive, buffer_harmonics,
                                    balun_if / balun_low)

        simulate(run.folder, "chain", chain_deck(run, top))
        rfout = tones.read_wrdata(run.folder / "chain.txt")
        powers = tones.sideband_powers(rfout, F_LO, F_IF, CHAIN_START, CHAIN_STOP)
        circuit_gain = tones.conversion_gain(powers, P_CHAIN_DBM).gain_db

        model_gain = model.conversion_gain_db(chain, P_CHAIN_DBM)
        large_gains = [model.conversion_gain_db(large, level) for level in (-15.0, -10.0)]
        iip3 = model.iip3_dbm(chain)
        try:
            p1db, p1db_bound = model.input_p1db_dbm(large), 0
        except model.NoCompression as bound:
            p1db, p1db_bound = bound.level_dbm, 1
        envelope_gain = abs(chain.series()[1])
        floor = model.noise_floor_dbm_hz(envelope_gain, middle_density**2, direct_density**2)
        converted = model.noise_floor_dbm_hz(envelope_gain, middle_density**2, 0.0)
        direct = model.noise_floor_dbm_hz(0.0, 0.0, direct_density**2)
        lo_peak, imbalance_db, phase_deg = feedthrough(rows, gate_offset)
        write_curves(chain, large, run.folder / "model_curves.csv")
    except (BenchError, ModelError, tones.WaveformError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    figures = {
        "iip3_dbm": iip3,
        "gain_error_db": model_gain - circuit_gain,
        "noise_floor_dbm_hz": floor,
        "noise_converted_dbm_hz": converted,
        "noise_direct_dbm_hz": direct,
        "model_gain_db": model_gain,
        "circuit_gain_db": circuit_gain,
        "model_p1db_dbm": p1db,
        "model_p1db_bound": p1db_bound,
        "model_gain_m15_db": large_gains[0],
        "model_gain_m10_db": large_gains[1],
        "lo_feedthrough_dbm": model.carrier_dbm(lo_peak),
        "circuit_lo_feedthrough_dbm": powers.lo_dbm,
        "if_gate_offset_mv": 1e3 * gate_offset,
        "lo_gate_imbalance_db": imbalance_db,
        "lo_gate_phase_error_deg": phase_deg,
        "balun_if_ratio": balun_if / balun_low,
        "poly_noise_ratio": poly_ratio,
    }
    for stage in chain.stages:
        for order in (1, 2, 3):
            figures[f"{stage.name}_a{order}"] = stage.order(order)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

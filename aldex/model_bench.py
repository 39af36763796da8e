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
PERIOD_STEPS = 40  # transient steps in one LO period
FROZEN_PHASES = 20  # LO phases of the core's noise runs, a divisor of PERIOD_STEPS; 10 moved the converted core noise by 1 %
IF_SOURCE = ("rifp", "rifn")  # the fixture's 50 ohm IF source resistors
CORE = "xdut.xcore."
BALUN = "xdut.xbalun."
FLICKER = (".1overf", "_1overf")  # ngspice's names of a source's flicker part
SUM_TOLERANCE = 1e-6  # of the total, for the sources of a noise run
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
    """Operating point, the balun's static sweep and AC gain, the noise runs and the poly check.

    The noise between the IF gates at the offset and at RFOUT at LO + offset are
    written out by source (rawfiles gates_noise.raw and rfout_noise.raw).
    """
    if_source = "VIFP ifps 0 dc {if_cm} ac 1"
    narrow = (run.if_cm - BALUN_NARROW_V, run.if_cm + BALUN_NARROW_V, BALUN_NARROW_STEP_V)
    wide = (run.if_cm - BALUN_WIDE_V, run.if_cm + BALUN_WIDE_V, BALUN_WIDE_STEP_V)
    return f"""ALDEX model, bias-point runs
{fixture(run, top, if_source, load="RLOAD rfout 0 50 noisy=0")}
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
let vlob = v(xdut.vlob)
let port_p = v(xdut.prip)
let port_n = v(xdut.prin)
echo "MODEL vlob $&vlob"
echo "MODEL port_p $&port_p"
echo "MODEL port_n $&port_n"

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

set filetype=ascii
noise v(xdut.ifgp, xdut.ifgn) vifp lin 1 {NOISE_OFFSET} {NOISE_OFFSET} 1
write gates_noise.raw

noise v(rfout) vifp lin 1 {F_LO + NOISE_OFFSET} {F_LO + NOISE_OFFSET} 1
write rfout_noise.raw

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


def frozen_phase_samples(count=FROZEN_PHASES):
    """Indices into one LO period of PERIOD_STEPS samples of the frozen phases, evenly spaced."""
    if count < model.MIN_PHASES or PERIOD_STEPS % count:
        raise BenchError(f"{count} frozen phases: needs at least {model.MIN_PHASES} and to divide {PERIOD_STEPS}")
    return [j * (PERIOD_STEPS // count) for j in range(count)]


def frozen_deck(run, values, cycle, probes=""):
    """The core alone at its bias, its LO gates held at each phase of the LO period in turn.

    The IF gates, the LO gates' bias and the primary ports sit at the whole
    circuit's operating point (values from the bias run); the LO gates take the
    voltages that the staircase run gives them at rest, one phase at a time. At
    each phase: the operating point, the AC gain from the IF gates to the
    output current, and .noise of the output current by source (rawfile
    frozen_NN.raw). The output is half the difference of the two port
    currents, the floating current that a double-sideband drive of the
    primary stands for. KLU stays off: it breaks .noise.
    """
    lgp, lgn = cycle
    steps = []
    for phase, sample in enumerate(frozen_phase_samples()):
        steps.append(f"""alter vfp dc = {lgp[sample]:.9f}
alter vfn dc = {lgn[sample]:.9f}
op
ac lin 1 {NOISE_OFFSET} {NOISE_OFFSET}
let gain = v(hp) - v(hn)
let gain_re = real(gain)
let gain_im = imag(gain)
echo "MODEL frozen_gain_re_{phase} $&gain_re"
echo "MODEL frozen_gain_im_{phase} $&gain_im"
noise v(hp, hn) vgp lin 1 {NOISE_OFFSET} {NOISE_OFFSET} 1
write frozen_{phase:02d}.raw""")
    newline = "\n"
    return f"""ALDEX model, the core's noise at frozen LO phases
.include {run.header}
.include {run.netlist}

* PORTS AT THE PRIMARY'S BIAS, THEIR CURRENTS SENSED: V(HP) - V(HN) IS HALF THEIR DIFFERENCE, IN A
VPTP ptp 0 {values["port_p"]:.9f}
VPTN ptn 0 {values["port_n"]:.9f}
VPRP cpp ptp 0
VPRN cpn ptn 0
HP hp 0 VPRP 0.5
HN hn 0 VPRN 0.5

* IF GATES AT THE BALUN'S OUTPUT LEVEL, 1 V DIFFERENTIAL FOR THE AC GAIN
VGP ifgp 0 dc {values["gate_cm"]:.9f} ac 0.5
VGN ifgn 0 dc {values["gate_cm"]:.9f} ac 0.5 180

* LO GATES HELD, THEIR BIAS AND THE COUPLING CAPACITORS' OUTER PLATES IN PLACE
VLB vlob 0 {values["vlob"]:.9f}
VLBP lobp 0 {{vdd}}
VLBN lobn 0 {{vdd}}
VFP xcore.lgp 0 {lgp[0]:.9f}
VFN xcore.lgn 0 {lgn[0]:.9f}
XCORE cpp cpn ifgp ifgn lobp lobn vlob 0 aldex_core
{probes}
.control
set num_threads=1
set filetype=ascii
{newline.join(steps)}
.endc
.end
"""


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


# NOISE READING

def read_noise_raw(path):
    """Each vector of an ASCII rawfile of a one-frequency .noise run, in V/sqrt(Hz)."""
    if not path.is_file():
        raise BenchError(f"{path} not found")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("No. Variables", "No. Points"):
            try:
                header[key] = int(value)
            except ValueError:
                raise BenchError(f"{path} line {number + 1}: '{line}' carries no count") from None
        if key in ("Variables", "Values"):
            header[key] = number
    if any(key not in header for key in ("No. Variables", "No. Points", "Variables", "Values")):
        raise BenchError(f"{path}: not an ASCII rawfile")
    if header["No. Points"] != 1:
        raise BenchError(f"{path}: {header['No. Points']} frequencies, expected one")
    count = header["No. Variables"]
    names = [line.split()[1] if len(line.split()) >= 2 else ""
             for line in lines[header["Variables"] + 1:header["Values"]]]
    tokens = " ".join(lines[header["Values"] + 1:]).split()
    if len(names) != count or len(tokens) != count + 1:
        raise BenchError(f"{path}: {len(names)} names and {max(len(tokens) - 1, 0)} values for {count} vectors")
    values = [tones.parse_number(token, path, header["Values"] + 2, BenchError) for token in tokens[1:]]
    return dict(zip(names, values))


def source_name(vector):
    """The circuit path of a source from its onoise vector: rifp, xdut.xcore.xf8.m..."""
    return re.sub(r"^[a-z]\.", "", re.sub(r"^onoise[._]", "", vector))


def noise_sources(vectors, source):
    """Each noise source's density at the output and its flicker part, both in V^2/Hz, by path.

    A source is a device or resistor whose parts (channel, flicker, terminal
    resistances) ngspice lists under its name; the sources' densities must add
    up to the output's.
    """
    if "onoise_spectrum" not in vectors:
        raise BenchError(f"{source}: no onoise_spectrum")
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}

    def is_part(name):
        return any(name[index] in "._" and name[:index] in names for index in range(1, len(name)))

    sources = {}
    for name in sorted(names):
        if is_part(name):
            continue
        total = vectors[name] ** 2
        flicker = max((vectors.get(name + suffix, 0.0) ** 2 for suffix in FLICKER), default=0.0)
        if not (math.isfinite(total) and math.isfinite(flicker)) or flicker > total * (1 + 1e-9):
            raise BenchError(f"{source}: {name} has total {total!r} and flicker {flicker!r}")
        sources[source_name(name)] = (total, min(flicker, total))
    if not sources:
        raise BenchError(f"{source}: no noise sources")
    total = vectors["onoise_spectrum"] ** 2
    summed = sum(density for density, _ in sources.values())
    if not math.isfinite(total) or abs(summed - total) > SUM_TOLERANCE * total:
        raise BenchError(f"{source}: the sources add up to {summed:.6g} V^2/Hz against {total:.6g}")
    return sources


def if_path_group(name):
    """Which part of the IF path a source at the IF gates belongs to: the core's own noise is not."""
    if name in IF_SOURCE:
        return "source"
    if name.startswith(CORE):
        return "core"
    return "balun"  # the balun, with the bias block's noise that reaches the gates through it


def rf_group(name):
    """Which part of the split a source of the noise already at RF belongs to."""
    if name in IF_SOURCE:
        return "source"
    if name.startswith(CORE):
        return "core"
    if name.startswith(BALUN):
        return "balun"
    return "rf"  # the transformer, the RF buffer and its spiral, the LO path and the bias block


def grouped(sources, group):
    parts = {}
    for name, (density, _) in sources.items():
        parts[group(name)] = parts.get(group(name), 0.0) + density
    return parts


def read_phase_table(folder, count=FROZEN_PHASES):
    """Sources and their white and flicker densities at each frozen phase, as phases by sources.

    Every phase's rawfile must be there and list the same sources.
    """
    names = None
    white, flicker = [], []
    for phase in range(count):
        path = folder / f"frozen_{phase:02d}.raw"
        sources = noise_sources(read_noise_raw(path), path)
        if names is None:
            names = sorted(sources)
        elif sorted(sources) != names:
            raise BenchError(f"{path}: its sources differ from phase 0's")
        white.append([sources[name][0] - sources[name][1] for name in names])
        flicker.append([sources[name][1] for name in names])
    return names, model.phase_table(white), model.phase_table(flicker)


def frozen_gain(values, count=FROZEN_PHASES):
    """Peak of the output current's envelope at the LO per volt between the IF gates, quasi-statically.

    The AC gain G at each frozen phase, of period 2 pi over the LO, puts
    2 |G_1| on the LO carrier.
    """
    gains = np.array([complex(*required(values, [f"frozen_gain_re_{phase}", f"frozen_gain_im_{phase}"],
                                        "frozen.log")) for phase in range(count)])
    phases = 2 * np.pi * np.arange(count) / count
    return 2 * abs(np.mean(gains * np.exp(-1j * phases)))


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


def gate_cycle(columns, end):
    """One LO period of the LO gates' voltages, averaged over the WINDOW periods before end.

    Sample i of PERIOD_STEPS lies at phase 2 pi i / PERIOD_STEPS of the LO from time zero.
    """
    cycle = []
    for column in (columns[LO_GATE_P], columns[LO_GATE_N]):
        if abs(column.step * PERIOD_STEPS - LO_PERIOD) > 1e-6 * LO_PERIOD:
            raise BenchError(f"{column.source}: {LO_PERIOD / column.step:.4f} steps per LO period, "
                             f"expected {PERIOD_STEPS}")
        start = end - WINDOW * LO_PERIOD
        if abs(start / LO_PERIOD - round(start / LO_PERIOD)) > 1e-6:
            raise BenchError(f"{column.source}: the gates' window does not start on a whole LO period")
        first = int(round((start - column.time[0]) / column.step))
        if first < 0 or first + WINDOW * PERIOD_STEPS > len(column.value):
            raise BenchError(f"{column.source}: the gates' window is not in the data")
        cycle.append(column.value[first:first + WINDOW * PERIOD_STEPS].reshape(WINDOW, PERIOD_STEPS).mean(axis=0))
    return cycle


def read_staircase(path):
    """Each level's LO phasors of the primary, secondary, RFOUT and LO gates, and the LO gates'
    cycle at the first level, where the IF gates rest."""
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
    if LEVELS_V[0] != 0:
        raise BenchError("the staircase must start at rest for the LO gates' cycle")
    return rows, gate_cycle(columns, ends[0])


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
        (poly_ohm, gate_cm, gate_offset, balun_low, balun_if, poly_density) = required(
            small, ["poly_ohm", "gate_cm", "gate_offset", "balun_low", "balun_if", "poly_density"], "bias.log")
        required(small, ["vlob", "port_p", "port_n"], "bias.log")
        gates_noise = noise_sources(read_noise_raw(run.folder / "gates_noise.raw"), "gates_noise.raw")
        rfout_noise = noise_sources(read_noise_raw(run.folder / "rfout_noise.raw"), "rfout_noise.raw")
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
        rows, cycle = read_staircase(run.folder / "stages.txt")
        frozen = echoed(simulate(run.folder, "frozen", frozen_deck(run, small, cycle)), "frozen.log")
        _, white, flicker = read_phase_table(run.folder)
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
        # Noise at RFOUT at LO + f, in V^2/Hz: the IF path's at the IF gates converted as the IF is,
        # the core's own from its frozen phases through the primary, and what is at RF already
        after_balun = abs(model.Chain(chain.stages[1:]).series()[1])
        if_path = grouped(gates_noise, if_path_group)
        direct = grouped(rfout_noise, rf_group)
        transimpedance = buffer_drive / BUFFER_TONE_A * chain.stages[3].a1  # RFOUT per floating current
        core_converted = transimpedance**2 * model.converted_density(white, flicker)
        parts = {
            "source": model.if_path_density(after_balun, if_path.get("source", 0.0)) + direct.get("source", 0.0),
            "balun": model.if_path_density(after_balun, if_path.get("balun", 0.0)) + direct.get("balun", 0.0),
            "core": core_converted + direct.get("core", 0.0),
            "rf": direct.get("rf", 0.0),
        }
        floor, split = model.noise_floor_dbm_hz(parts)
        primary = buffer_drive / BUFFER_TONE_A / transformer_gain  # primary per floating current
        frozen_gain_error = 20 * math.log10(frozen_gain(frozen) * primary / abs(chain.stages[1].a1))
        lo_peak, imbalance_db, phase_deg = feedthrough(rows, gate_offset)
        write_curves(chain, large, run.folder / "model_curves.csv")
    except (BenchError, ModelError, tones.WaveformError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    figures = {
        "iip3_dbm": iip3,
        "gain_error_db": model_gain - circuit_gain,
        "noise_floor_dbm_hz": floor,
        "noise_source_dbm_hz": split["source"],
        "noise_balun_dbm_hz": split["balun"],
        "noise_core_dbm_hz": split["core"],
        "noise_rf_dbm_hz": split["rf"],
        "noise_core_converted_dbm_hz": model.density_dbm_hz(core_converted),
        "noise_core_direct_dbm_hz": model.density_dbm_hz(direct.get("core", 0.0)),
        "frozen_gain_error_db": frozen_gain_error,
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

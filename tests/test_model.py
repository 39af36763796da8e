import math

import numpy as np
import pytest

from aldex import model, model_bench
from aldex.model import Chain, ModelError, Stage

# Two stages with a strong second-order interaction. The cascade's series is
# a1 = 2 x 3 = 6, a2 = b1 a2 + b2 a1^2 = 3 (0.5) + 0.8 (4) = 4.7 and
# a3 = b1 a3 + 2 a1 a2 b2 + b3 a1^3 = 3 (-0.2) + 2 (2)(0.5)(0.8) + (-0.3)(8) = -1.4
FIRST = (0.0, 2.0, 0.5, -0.2)
SECOND = (0.0, 3.0, 0.8, -0.3)
CHAIN_SERIES = (0.0, 6.0, 4.7, -1.4)
CHAIN_IIP3_DBM = 11.5490  # (4/3)(6/1.4) = 5.714 V^2 of EMF peak, over 8 x 50 ohm is 14.29 mW
CHAIN_GAIN_DB = 15.5630  # equal source and load, so the gain is a1^2 = 36

# One compressing cubic, y = 2 x - 0.5 x^3: the 1 dB point has A^2 = (1 - 10^(-1/20)) / 0.75 x 4
CUBIC = (0.0, 2.0, 0.0, -0.5)
CUBIC_P1DB_DBM = 1.6136  # 0.57996 V^2 / 400 ohm = 1.450 mW
CUBIC_IIP3_DBM = 11.2494  # (4/3)(4) = 5.333 V^2 / 400 ohm = 13.33 mW

TOLERANCE_DB = 0.1


def chain(first=FIRST, second=SECOND):
    return Chain([Stage("first", first), Stage("second", second)])


def mutated(coefficients, order, factor):
    values = list(coefficients)
    values[order] *= factor
    return tuple(values)


# KNOWN ANSWERS

def test_cascade_series_is_known():
    assert chain().series() == pytest.approx(CHAIN_SERIES, abs=1e-12)


def test_cascade_gain_and_iip3_are_known():
    assert model.small_signal_gain_db(chain()) == pytest.approx(CHAIN_GAIN_DB, abs=TOLERANCE_DB)
    assert model.conversion_gain_db(chain(), -60.0) == pytest.approx(CHAIN_GAIN_DB, abs=TOLERANCE_DB)
    assert model.iip3_dbm(chain()) == pytest.approx(CHAIN_IIP3_DBM, abs=TOLERANCE_DB)


def test_cubic_p1db_and_iip3_are_known():
    cubic = Chain([Stage("cubic", CUBIC)])
    assert model.input_p1db_dbm(cubic) == pytest.approx(CUBIC_P1DB_DBM, abs=TOLERANCE_DB)
    assert model.iip3_dbm(cubic) == pytest.approx(CUBIC_IIP3_DBM, abs=TOLERANCE_DB)


def test_two_tone_meets_iip3():
    level = -40.0
    fund, im3 = model.two_tone(chain(), level)
    assert fund - level == pytest.approx(CHAIN_GAIN_DB, abs=TOLERANCE_DB)
    assert level + (fund - im3) / 2 == pytest.approx(CHAIN_IIP3_DBM, abs=TOLERANCE_DB)


@pytest.mark.parametrize("stage, order, factor", [
    (0, 1, 2.0), (0, 2, 2.0), (0, 3, 2.0), (1, 2, 2.0), (1, 3, 2.0),
    (0, 2, -1.0), (1, 2, -1.0), (0, 3, -1.0), (1, 3, -1.0),
])
def test_a_wrong_coefficient_moves_iip3_past_the_tolerance(stage, order, factor):
    stages = [FIRST, SECOND]
    stages[stage] = mutated(stages[stage], order, factor)
    assert abs(model.iip3_dbm(chain(*stages)) - CHAIN_IIP3_DBM) > TOLERANCE_DB


@pytest.mark.parametrize("order, factor", [(1, 2.0), (3, 2.0), (3, -1.0)])
def test_a_wrong_coefficient_moves_p1db_past_the_tolerance(order, factor):
    cubic = Chain([Stage("cubic", mutated(CUBIC, order, factor))])
    try:
        p1db = model.input_p1db_dbm(cubic)
    except model.NoCompression:
        return
    assert abs(p1db - CUBIC_P1DB_DBM) > TOLERANCE_DB


def test_harmonics_give_back_the_series():
    series = (0.0, 0.44, -0.03, 0.25)
    amplitude = 0.15
    phase = 2 * np.pi * np.arange(256) / 256
    output = np.polynomial.Polynomial(series)(amplitude * np.cos(phase))
    spectrum = 2 * np.fft.rfft(output) / 256
    harmonics = [spectrum[k].real for k in (1, 2, 3)]
    assert model.harmonic_series(harmonics, amplitude) == pytest.approx(series[1:], rel=1e-9)


def test_harmonics_keep_the_sign_of_the_third_order():
    a1, _, a3 = model.harmonic_series([0.066, 0.0, -1e-4], 0.15)
    assert a3 < 0
    assert a1 > 0.066 / 0.15


def test_envelope_follows_its_input_whatever_the_phase():
    x = np.array([0.0, 0.1, -0.1, 0.2, -0.2])
    turn = np.exp(1j * 2.0)
    assert model.envelope(turn * (0.5 * x - 0.2 * x**3), x) == pytest.approx(0.5 * x - 0.2 * x**3)
    assert model.envelope(-turn * 0.5 * x, x) == pytest.approx(0.5 * x)


def test_fit_stage_recovers_a_cubic():
    x = np.linspace(-0.3, 0.3, 21)
    stage = model.fit_stage("test", x, 0.01 + 2 * x + 0.3 * x**2 - 0.7 * x**3, degree=5)
    assert stage.coefficients == pytest.approx((0.01, 2.0, 0.3, -0.7), abs=1e-9)
    large = model.fit_stage("test", x, 2 * x, degree=5, large=True)
    assert large.span == pytest.approx(0.3)
    with pytest.raises(model.RangeError):
        large(0.4)


def test_p1db_beyond_the_fits_is_a_bound():
    linear = Chain([Stage("linear", (0.0, 2.0, 0.0, -1e-6), span=0.3)])
    with pytest.raises(model.NoCompression) as bound:
        model.input_p1db_dbm(linear)
    assert bound.value.level_dbm == pytest.approx(model.dbm_from_emf(0.3), abs=0.25)


def test_power_conversions():
    assert model.emf_from_dbm(0.0) == pytest.approx(2 * math.sqrt(0.1))
    assert model.dbm_from_emf(model.emf_from_dbm(-13.6)) == pytest.approx(-13.6)
    assert model.sideband_dbm(2 * math.sqrt(0.1)) == pytest.approx(0.0)
    assert model.carrier_dbm(math.sqrt(0.1)) == pytest.approx(0.0)


def test_lo_feedthrough_and_imbalance():
    assert model.lo_feedthrough(1e-3, 2e-3, 0.5, 2.0) == pytest.approx(4e-3)
    assert model.lo_feedthrough(1e-3, -2e-3, 0.5, 2.0) == pytest.approx(0.0, abs=1e-15)
    imbalance_db, phase_deg = model.imbalance(1.0, -1.1 * np.exp(1j * math.radians(2.0)))
    assert imbalance_db == pytest.approx(-20 * math.log10(1.1))
    assert phase_deg == pytest.approx(-2.0)


def test_noise_floor_is_known():
    # 2^2 / 4 x 1e-17 V^2/Hz across 50 ohm is 2e-19 W/Hz, -156.99 dBm/Hz
    assert model.if_path_density(2.0, 1e-17) == pytest.approx(1e-17, rel=1e-12)
    assert model.density_dbm_hz(1e-17) == pytest.approx(-156.9897, abs=1e-3)
    floor, split = model.noise_floor_dbm_hz({"balun": 1e-17, "core": 1e-17, "source": 0.0})
    assert floor == pytest.approx(-153.9794, abs=1e-3)
    assert split["core"] == pytest.approx(-156.9897, abs=1e-3)
    assert split["source"] == -math.inf
    assert model.thermal_density(50.0, 26.85) == pytest.approx(8.2836e-19, rel=1e-3)
    for parts in ({}, {"core": 0.0}, {"core": -1e-17}, {"core": float("nan")}, {"core": "1e-17"}):
        with pytest.raises(ModelError):
            model.noise_floor_dbm_hz(parts)
    with pytest.raises(ModelError):
        model.if_path_density(2.0, -1e-17)


# FROZEN-PHASE NOISE

PHASES = 20
PHI = 2 * np.pi * np.arange(PHASES) / PHASES


def modulated(*harmonics, mean=1.0, turn=0.4):
    """Densities of a source whose modulation is mean + sum of b_k cos(k phi + k turn), k from 1."""
    h = mean + sum(size * np.cos((order + 1) * (PHI + turn)) for order, size in enumerate(harmonics))
    return h**2


def test_converted_density_is_known_for_a_first_harmonic():
    # h = 1 + 0.3 cos(phi): |H_1| = 0.15, so a flicker source gives 0.0225 (the band at f only) and
    # a white source 2 x 0.0225 = 0.045 (the bands at f and at 2 LO + f), the variance of h
    table = modulated(0.3)
    assert model.modulation_harmonics(table)[1, 0] == pytest.approx(0.15 * np.exp(0.4j), rel=1e-9)
    assert model.converted_density(table) == pytest.approx(0.045, rel=1e-9)
    assert model.converted_density(np.zeros((PHASES, 1)), table) == pytest.approx(0.0225, rel=1e-9)


def test_converted_density_counts_each_harmonic_and_source():
    # h = 2 + 0.4 cos(phi) + 0.1 cos(3 phi): white 2 (0.2^2 + 0.05^2) = 0.085, flicker 0.2^2 = 0.04.
    # A constant source is not converted; a second source's part adds.
    first = modulated(0.4, 0.0, 0.1, mean=2.0)
    still = np.full(PHASES, 5.0)
    second = modulated(0.3)
    white = np.column_stack([first, still, second])
    assert model.converted_density(white) == pytest.approx(0.085 + 0.045, rel=1e-9)
    flicker = np.column_stack([first, still, np.zeros(PHASES)])
    assert model.converted_density(np.zeros((PHASES, 3)), flicker) == pytest.approx(0.04, rel=1e-9)
    assert model.converted_density(white, flicker) == pytest.approx(0.085 + 0.045 + 0.04, rel=1e-9)


def test_converted_density_does_not_follow_the_mean():
    # The mean of the modulation is the noise already at LO + f, counted at RF, not converted
    assert model.converted_density(modulated(0.3, mean=3.0)) == pytest.approx(0.045, rel=1e-9)


@pytest.mark.parametrize("table", [
    modulated(0.3)[:4],  # too few phases: the first harmonic aliases onto the third
    np.where(np.arange(PHASES) == 3, np.nan, modulated(0.3)),
    np.where(np.arange(PHASES) == 3, -1e-3, modulated(0.3)),
    [[1.0, 2.0]] * 10 + [[1.0]],  # a ragged row
    [["1.0"]] * 9 + [["x"]],  # a garbled number
    np.zeros((PHASES, 0)),
])
def test_a_missing_or_garbled_phase_table_fails(table):
    with pytest.raises(ModelError):
        model.converted_density(table)


def test_flicker_table_must_match_the_white_one():
    with pytest.raises(ModelError):
        model.converted_density(modulated(0.3), modulated(0.3)[:10])


def raw_text(vectors, points=1):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors) + 1}", f"No. Points: {points}", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(vectors, 1)]
    lines += ["Values:", " 0\t1.000000000000000e+07"] + [f"\t{float(value):.15e}" for value in vectors.values()]
    return "\n".join(lines) + "\n"


def noise_vectors(upper=3e-11, flicker=2e-11, lower=1e-11):
    """One run's vectors: an upper device with its channel and flicker parts, a lower one, a resistor."""
    channel = math.sqrt(upper**2 - flicker**2)
    total = math.sqrt(upper**2 + lower**2 + 4e-24)
    return {
        "inoise_spectrum": 1.0,
        "onoise.m.xcore.xf0.msky130_fd_pr__nfet_01v8": upper,
        "onoise.m.xcore.xf0.msky130_fd_pr__nfet_01v8.1overf": flicker,
        "onoise.m.xcore.xf0.msky130_fd_pr__nfet_01v8.id": channel,
        "onoise.m.xcore.xf1.msky130_fd_pr__nfet_01v8_lvt": lower,
        "onoise.m.xcore.xf1.msky130_fd_pr__nfet_01v8_lvt.id": lower,
        "onoise_r.xcore.x19.x0.rbody": 2e-12,
        "onoise_r.xcore.x19.x0.rbody_thermal": 2e-12,
        "onoise_r.xcore.x19.x0.rbody_1overf": 0.0,
        "onoise_spectrum": total,
    }


def test_noise_rawfile_gives_each_source(tmp_path):
    path = tmp_path / "frozen_00.raw"
    path.write_text(raw_text(noise_vectors()))
    sources = model_bench.noise_sources(model_bench.read_noise_raw(path), path)
    assert set(sources) == {"xcore.xf0.msky130_fd_pr__nfet_01v8", "xcore.xf1.msky130_fd_pr__nfet_01v8_lvt",
                            "xcore.x19.x0.rbody"}
    total, flicker = sources["xcore.xf0.msky130_fd_pr__nfet_01v8"]
    assert total == pytest.approx(9e-22) and flicker == pytest.approx(4e-22)
    assert sources["xcore.x19.x0.rbody"] == pytest.approx((4e-24, 0.0))


def test_noise_sources_must_add_up(tmp_path):
    vectors = noise_vectors()
    vectors["onoise_spectrum"] *= 1.01
    with pytest.raises(model_bench.BenchError, match="add up"):
        model_bench.noise_sources(vectors, "test")


def test_garbled_noise_rawfile_fails(tmp_path):
    path = tmp_path / "gates_noise.raw"
    with pytest.raises(model_bench.BenchError, match="not found"):
        model_bench.read_noise_raw(path)
    text = raw_text(noise_vectors())
    path.write_text(text.replace("Values:", "Vals:"))
    with pytest.raises(model_bench.BenchError, match="ASCII rawfile"):
        model_bench.read_noise_raw(path)
    path.write_text(text.replace("e-11", "e-1x", 1))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_noise_raw(path)
    path.write_text("\n".join(text.splitlines()[:-2]) + "\n")
    with pytest.raises(model_bench.BenchError, match="values"):
        model_bench.read_noise_raw(path)
    path.write_text(text.replace("No. Points: 1", "No. Points: 2"))
    with pytest.raises(model_bench.BenchError, match="frequencies"):
        model_bench.read_noise_raw(path)


def write_phase_table(folder, count=model_bench.FROZEN_PHASES):
    phases = 2 * np.pi * np.arange(count) / count
    for phase in range(count):
        upper = 3e-11 * (1 + 0.5 * np.cos(phases[phase]))
        (folder / f"frozen_{phase:02d}.raw").write_text(raw_text(noise_vectors(upper, upper / 2)))


def test_phase_table_is_read_in_order(tmp_path):
    write_phase_table(tmp_path)
    names, white, flicker = model_bench.read_phase_table(tmp_path)
    column = names.index("xcore.xf0.msky130_fd_pr__nfet_01v8")
    # h = 3e-11 (1 + 0.5 cos phi) in all; a quarter of its density is flicker
    assert np.sqrt(flicker[:, column]) == pytest.approx(1.5e-11 * (1 + 0.5 * np.cos(PHI)), rel=1e-9)
    assert np.sqrt(white[:, column]) == pytest.approx(math.sqrt(0.75) * 3e-11 * (1 + 0.5 * np.cos(PHI)), rel=1e-9)
    expected = 0.75 * (3e-11 * 0.5) ** 2 / 2 + 0.25 * (3e-11 * 0.25) ** 2
    assert model.converted_density(white, flicker) == pytest.approx(expected, rel=1e-6)


def test_a_missing_or_garbled_phase_file_fails(tmp_path):
    write_phase_table(tmp_path)
    (tmp_path / "frozen_07.raw").unlink()
    with pytest.raises(model_bench.BenchError, match="frozen_07.raw not found"):
        model_bench.read_phase_table(tmp_path)
    write_phase_table(tmp_path)
    vectors = noise_vectors()
    for part in ("", "_thermal", "_1overf"):
        del vectors["onoise_r.xcore.x19.x0.rbody" + part]
    vectors["onoise_spectrum"] = math.sqrt(3e-11**2 + 1e-11**2)
    (tmp_path / "frozen_12.raw").write_text(raw_text(vectors))
    with pytest.raises(model_bench.BenchError, match="differ"):
        model_bench.read_phase_table(tmp_path)
    write_phase_table(tmp_path)
    path = tmp_path / "frozen_03.raw"
    path.write_text(path.read_text().replace("e-11", "e-1!", 1))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_phase_table(tmp_path)


def test_frozen_phases_divide_the_period():
    assert model_bench.frozen_phase_samples(20)[:3] == [0, 2, 4]
    for count in (4, 12):
        with pytest.raises(model_bench.BenchError):
            model_bench.frozen_phase_samples(count)


def test_frozen_gain_is_known():
    # G = 2 mS cos(phi + 0.3) puts 2 mS of envelope on the carrier
    gains = 2e-3 * np.cos(PHI + 0.3) * np.exp(0.01j)
    values = {f"frozen_gain_re_{k}": g.real for k, g in enumerate(gains)}
    values.update({f"frozen_gain_im_{k}": g.imag for k, g in enumerate(gains)})
    assert model_bench.frozen_gain(values, PHASES) == pytest.approx(2e-3, rel=1e-9)
    del values["frozen_gain_im_5"]
    with pytest.raises(model_bench.BenchError, match="frozen_gain_im_5"):
        model_bench.frozen_gain(values, PHASES)


def test_noise_groups():
    assert model_bench.if_path_group("rifp") == "source"
    assert model_bench.if_path_group("xdut.xcore.xf8.msky130_fd_pr__nfet_01v8_lvt") == "core"
    assert model_bench.if_path_group("xdut.xbias.xm3.msky130_fd_pr__nfet_01v8") == "balun"
    assert model_bench.rf_group("xdut.xbalun.xf0.msky130_fd_pr__pfet_01v8") == "balun"
    assert model_bench.rf_group("xdut.xxfmr.rpa") == "rf"
    assert model_bench.rf_group("xdut.xcore.x19.x0.rbody") == "core"
    sources = {"rifp": (1.0, 0.0), "rifn": (2.0, 0.0), "xdut.xxfmr.rpa": (4.0, 1.0)}
    assert model_bench.grouped(sources, model_bench.rf_group) == {"source": 3.0, "rf": 4.0}


def test_gate_cycle_is_one_period_from_time_zero():
    def value(t):
        return 0.8 + 0.15 * np.cos(2 * np.pi * model_bench.F_LO * t + 0.5)

    stop = model_bench.FIRST_HOLD * model_bench.LO_PERIOD
    columns = [waveform(value, stop=stop)] * len(model_bench.STAGE_NODES)
    lgp, lgn = model_bench.gate_cycle(columns, stop)
    phases = 2 * np.pi * np.arange(model_bench.PERIOD_STEPS) / model_bench.PERIOD_STEPS
    assert lgp == pytest.approx(0.8 + 0.15 * np.cos(phases + 0.5), abs=1e-9)
    with pytest.raises(model_bench.BenchError, match="whole LO period"):
        model_bench.gate_cycle(columns, stop - 0.5 * model_bench.LO_PERIOD)


# WORST OVER RUNS

@pytest.mark.parametrize("values", [{"tt": -2.26, "ss_hot": -4.1}, {"ss_hot": -4.1, "tt": -2.26}])
def test_worst_is_found_in_either_order(values):
    assert model.worst(values, "min") == ("ss_hot", -4.1)
    assert model.worst(values, "max") == ("tt", -2.26)


def test_worst_refuses_bad_input():
    with pytest.raises(ModelError):
        model.worst({}, "min")
    with pytest.raises(ModelError):
        model.worst({"tt": float("nan")}, "min")
    with pytest.raises(ModelError):
        model.worst({"tt": 1.0}, "least")


# BAD PARAMETERS

def test_stage_refuses_garbled_coefficients():
    with pytest.raises(ModelError):
        Stage("core", (0.0, "0.44", 0.0, 0.2))
    with pytest.raises(ModelError):
        Stage("core", (0.0, float("nan")))
    with pytest.raises(ModelError):
        Stage("core", (0.0, 0.0, 0.1))
    with pytest.raises(ModelError):
        Chain([])


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="not found"):
        model_bench.read_table(tmp_path / "balun_narrow.txt", 1)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "balun_narrow.txt"
    rows = [f"{0.15 + 0.005 * k:.4f} {0.1 * k:.4f}" for k in range(20)]
    rows[7] = "0.185 0.7x"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(model_bench.BenchError, match="line 8"):
        model_bench.read_table(path, 1)
    path.write_text("\n".join(rows[:5]) + "\n")
    with pytest.raises(model_bench.BenchError, match="too few"):
        model_bench.read_table(path, 1)


def test_echoed_values_must_be_numbers_and_present():
    text = "MODEL gate_cm 0.863\nMODEL balun_low 2.81\n"
    assert model_bench.echoed(text, "bias.log") == {"gate_cm": 0.863, "balun_low": 2.81}
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed("MODEL gate_cm abc\n", "bias.log")
    with pytest.raises(model_bench.BenchError, match="balun_if"):
        model_bench.required({"gate_cm": 0.86}, ["gate_cm", "balun_if"], "bias.log")


def test_core_fixture_drives_the_gates(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt aldex VDD VSS IFP IFN LOP LON RFOUT IBIAS PD\n"
                   "XBALUN VDD VSS IFP IFN IFGP IFGN IFGP IFGN CMS CMS VIFB IBAL PDH if_balun\n"
                   "XCORE PRIP PRIN IFGP IFGN LOBP LOBN VLOB VSS aldex_core\n.ends aldex\n")
    lines = model_bench.gates_driven(top).read_text().splitlines()
    assert lines[0].endswith("PD IFGP IFGN")
    assert lines[1].split()[5:9] == ["BALP", "BALN", "BALP", "BALN"]
    assert lines[2].split()[3:5] == ["IFGP", "IFGN"]

    top.write_text(".subckt aldex VDD VSS\nXCORE PRIP PRIN IFGP IFGN LOBP LOBN VLOB VSS aldex_core\n.ends\n")
    with pytest.raises(model_bench.BenchError, match="XBALUN"):
        model_bench.gates_driven(top)


def test_bench_needs_signoff():
    with pytest.MonkeyPatch.context() as patch:
        for name in ("SIGNOFF_DIR", "SPICE_USERINIT_DIR"):
            patch.delenv(name, raising=False)
        with pytest.raises(model_bench.BenchError, match="not set"):
            model_bench.environment()


# TONES OF THE BENCH'S RUNS

def waveform(value, step=model_bench.STEP, stop=model_bench.TONE_STOP):
    time = np.arange(int(round(stop / step)) + 1) * step
    return model_bench.tones.Waveform(time, value(time), step, 1e-6 * step, "test")


def test_phasor_is_known():
    carrier = waveform(lambda t: 0.3 * np.cos(2 * np.pi * model_bench.F_LO * t - 0.7) + 0.1)
    level, lo = model_bench.phasors(carrier, 50e-9, 50e-9 + 5 * model_bench.LO_PERIOD)
    assert level == pytest.approx(0.1, abs=1e-9)
    assert abs(lo) == pytest.approx(0.3, rel=1e-6)
    assert np.angle(lo) == pytest.approx(-0.7, abs=1e-6)
    with pytest.raises(model_bench.BenchError, match="periods"):
        model_bench.phasor(carrier, model_bench.F_LO, 50e-9, 50e-9 + 4.5 * model_bench.LO_PERIOD)


@pytest.mark.parametrize("third", [2e-4, -2e-4])
def test_envelope_harmonics_are_known_and_signed(third):
    envelope = [0.066, -0.004, third]
    w_if, w_lo = 2 * np.pi * model_bench.F_IF, 2 * np.pi * model_bench.F_LO

    def value(t):
        shape = sum(size * np.cos((order + 1) * w_if * t) for order, size in enumerate(envelope))
        return shape * np.cos(w_lo * t + 1.1)

    harmonics = model_bench.envelope_harmonics(waveform(value))
    assert harmonics == pytest.approx(envelope, abs=1e-7)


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
    assert model.noise_floor_dbm_hz(2.0, 1e-17, 0.0) == pytest.approx(-156.9897, abs=1e-3)
    assert model.noise_floor_dbm_hz(2.0, 1e-17, 1e-17) == pytest.approx(-153.9794, abs=1e-3)
    assert model.thermal_density(50.0, 26.85) == pytest.approx(8.2836e-19, rel=1e-3)
    with pytest.raises(ModelError):
        model.noise_floor_dbm_hz(2.0, 0.0, 0.0)
    with pytest.raises(ModelError):
        model.noise_floor_dbm_hz(2.0, -1e-17, 0.0)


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


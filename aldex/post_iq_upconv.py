import math
import os
import sys

from aldex import tones

WAVEFORM = "iq_upconv.txt"
F_LO2 = float(os.environ.get("SIGNOFF_F_LO2", 4.88e9))  # the deck's default
F_LO = F_LO2 / 2
F_IF = 10e6
WINDOW = 100e-9  # one IF period, ending at the run's last point
P_IN_DBM = -25.0

# wrdata columns: RFOUT, the I and Q cores' gate differences, the on-chip supply
COLUMNS = 4


def gate_phasors(gate_i, gate_q, t_start, t_stop):
    """The LO fundamental at the I and Q cores' upper gates, as phasors of the gate difference."""
    return tuple(tones.tone_phasor(gate, F_LO, t_start, t_stop, whole=F_IF) for gate in (gate_i, gate_q))


def figures(rfout, gate_i, gate_q, supply):
    t_stop = rfout.time[-1]
    t_start = t_stop - WINDOW
    powers = tones.sideband_powers(rfout, F_LO, F_IF, t_start, t_stop)
    lo2_dbm = tones.dbm_from_amplitude(tones.tone_amplitude_hann(rfout, F_LO2, t_start, t_stop, whole=F_IF))
    phasor_i, phasor_q = gate_phasors(gate_i, gate_q, t_start, t_stop)
    phase = tones.phase_difference_deg(phasor_q, phasor_i)
    return {
        "gain_db": powers.usb_dbm - P_IN_DBM,
        "lsb_gain_db": powers.lsb_dbm - P_IN_DBM,
        "sideband_suppression_db": powers.usb_dbm - powers.lsb_dbm,
        "carrier_dbc": powers.usb_dbm - powers.lo_dbm,
        "lo2_dbc": powers.usb_dbm - lo2_dbm,
        "lo_dbm": powers.lo_dbm,
        "lo2_dbm": lo2_dbm,
        "phase_deg": phase,
        "swing_ratio_db": 20 * math.log10(abs(phasor_q) / abs(phasor_i)),
        "lo_swing_i_v": abs(phasor_i) / 2,
        "lo_swing_q_v": abs(phasor_q) / 2,
        "supply_lo2_uv": 1e6 * tones.tone_amplitude_hann(supply, F_LO2, t_start, t_stop, whole=F_IF),
    }


def main():
    try:
        path = tones.run_file(WAVEFORM)
        values = figures(*tones.read_wrdata_columns(path, COLUMNS))
    except tones.WaveformError as error:
        print(f"post_iq_upconv: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"post_iq_upconv: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

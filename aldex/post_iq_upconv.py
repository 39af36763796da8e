import math
import os
import sys

import numpy as np

from aldex import tones

WAVEFORM = "iq_upconv.txt"
F_LO2 = float(os.environ.get("SIGNOFF_F_LO2", 4.88e9))  # the deck's default
F_LO = F_LO2 / 2
F_IF = 10e6
WINDOW = 100e-9  # one IF period, ending at the run's last point
P_IN_DBM = -25.0

# wrdata columns: RFOUT, the I and Q cores' gate differences, the on-chip supply
COLUMNS = 4


def quadrature(gate_i, gate_q, t_start, t_stop):
    """Signed phase of the Q LO minus the I LO in degrees, and Q over I swing in dB."""
    phasor_i = tones.tone_phasor(gate_i, F_LO, t_start, t_stop, whole=F_IF)
    phasor_q = tones.tone_phasor(gate_q, F_LO, t_start, t_stop, whole=F_IF)
    if not (abs(phasor_i) > 0 and abs(phasor_q) > 0):
        raise tones.WaveformError("no LO at the cores' upper gates")
    phase = math.degrees(np.angle(phasor_q / phasor_i))
    return phase, 20 * math.log10(abs(phasor_q) / abs(phasor_i))


def figures(rfout, gate_i, gate_q, supply):
    t_stop = rfout.time[-1]
    t_start = t_stop - WINDOW
    powers = tones.sideband_powers(rfout, F_LO, F_IF, t_start, t_stop)
    lo2_dbm = tones.dbm_from_amplitude(tones.tone_amplitude_hann(rfout, F_LO2, t_start, t_stop, whole=F_IF))
    phase, ratio = quadrature(gate_i, gate_q, t_start, t_stop)
    return {
        "gain_db": powers.usb_dbm - P_IN_DBM,
        "lsb_gain_db": powers.lsb_dbm - P_IN_DBM,
        "sideband_suppression_db": powers.usb_dbm - powers.lsb_dbm,
        "carrier_dbc": powers.usb_dbm - powers.lo_dbm,
        "lo2_dbc": powers.usb_dbm - lo2_dbm,
        "lo_dbm": powers.lo_dbm,
        "lo2_dbm": lo2_dbm,
        "phase_deg": phase,
        "swing_ratio_db": ratio,
        "lo_swing_i_v": tones.tone_amplitude(gate_i, F_LO, t_start, t_stop, whole=F_IF) / 2,
        "lo_swing_q_v": tones.tone_amplitude(gate_q, F_LO, t_start, t_stop, whole=F_IF) / 2,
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

import os
import sys

from aldex import tones

WAVEFORM = "upconv.txt"
STAGES = "stages.txt"
F_LO = float(os.environ.get("SIGNOFF_F_LO", 2.44e9))  # the deck's default
F_IF = 10e6
T_START = 100e-9
T_STOP = 200e-9
T_FIRST = 0.0  # the first IF period, to show that the chain has settled
P_IN_DBM = -25.0

# wrdata columns
RFOUT = 0
LO_GATE_P = 1
LO_GATE_N = 2
IF_PIN, IF_GATES, PRIMARY, SECONDARY = range(4)  # in STAGES


def stage_gains(path, rfout):
    """Voltage gain of each stage on the upper sideband, IF pin to RFOUT."""
    def amplitude(waveform, frequency):
        return tones.tone_amplitude(waveform, frequency, T_START, T_STOP, whole=F_IF)

    usb = F_LO + F_IF
    columns = tones.read_wrdata_columns(path, 4)
    if_pin = amplitude(columns[IF_PIN], F_IF)
    if_gates = amplitude(columns[IF_GATES], F_IF)
    primary = amplitude(columns[PRIMARY], usb)
    secondary = amplitude(columns[SECONDARY], usb)
    output = amplitude(rfout, usb)
    for name, value in (("IF pin", if_pin), ("IF gates", if_gates), ("primary", primary),
                        ("secondary", secondary)):
        if not value > 0:
            raise tones.WaveformError(f"{path}: no signal at the {name}")
    return {
        "stage_balun": if_gates / if_pin,
        "stage_core": primary / if_gates,
        "stage_transformer": secondary / primary,
        "stage_buffer": output / secondary,
    }


def main():
    try:
        path = tones.run_file(WAVEFORM)
        rfout, gate_p, gate_n = (tones.read_wrdata_columns(path, 3)[column]
                                 for column in (RFOUT, LO_GATE_P, LO_GATE_N))

        powers = tones.sideband_powers(rfout, F_LO, F_IF, T_START, T_STOP)
        spurs = tones.spur_powers(rfout, F_LO, F_IF, T_START, T_STOP)
        gain = tones.conversion_gain(powers, P_IN_DBM)
        first = tones.conversion_gain(tones.sideband_powers(rfout, F_LO, F_IF, T_FIRST, T_START), P_IN_DBM)
        swing_p = tones.tone_amplitude(gate_p, F_LO, T_START, T_STOP, whole=F_IF)
        swing_n = tones.tone_amplitude(gate_n, F_LO, T_START, T_STOP, whole=F_IF)
        stages = stage_gains(tones.run_file(STAGES), rfout)
    except tones.WaveformError as error:
        print(f"post_upconv: {error}", file=sys.stderr)
        return 1

    print(f"gain_db = {gain.gain_db:.4f}")
    print(f"sideband_delta_db = {gain.sideband_delta_db:.4f}")
    print(f"settle_db = {abs(gain.gain_db - first.gain_db):.4f}")
    print(f"usb_db = {gain.usb_db:.4f}")
    print(f"lsb_db = {gain.lsb_db:.4f}")
    print(f"lo_leak_dbm = {powers.lo_dbm:.4f}")
    print(f"spur_2if_dbc = {tones.spur_rejection(powers, spurs):.4f}")
    print(f"lo_swing_p_v = {swing_p:.4f}")
    print(f"lo_swing_n_v = {swing_n:.4f}")
    for name, value in stages.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

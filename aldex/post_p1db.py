import os
import sys

from aldex import tones
from aldex.compression import CompressionError, fit_compression

F_LO = float(os.environ.get("SIGNOFF_F_LO", 2.44e9))  # the deck's default
F_IF = 10e6
T_START = 10e-9  # one IF period after 10 ns of settling, as in lo_leak
T_STOP = 110e-9

# waveform, available input power in dBm, printed name
SWEEP = [
    ("p1db_m25.txt", -25.0, "gain_m25_db"),
    ("p1db_m15.txt", -15.0, "gain_m15_db"),
    ("p1db_m10.txt", -10.0, "gain_m10_db"),
]


def main():
    try:
        points = []
        gains = {}
        for name, p_in_dbm, label in SWEEP:
            rfout = tones.read_wrdata(tones.run_file(name))
            powers = tones.sideband_powers(rfout, F_LO, F_IF, T_START, T_STOP)
            gains[label] = tones.conversion_gain(powers, p_in_dbm).gain_db
            points.append((p_in_dbm, gains[label]))
        fit = fit_compression(points)
    except (tones.WaveformError, CompressionError) as error:
        print(f"post_p1db: {error}", file=sys.stderr)
        return 1

    print(f"ip1db_dbm = {fit.ip1db_dbm:.4f}")
    for label, gain_db in gains.items():
        print(f"{label} = {gain_db:.4f}")
    print(f"ip1db_bound = {int(fit.lower_bound)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

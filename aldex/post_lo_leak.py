import sys

from aldex import tones

WAVEFORM = "lo_leak.txt"
F_LO = 2.44e9
F_IF = 10e6
T_START = 10e-9  # one IF period after 10 ns of settling
T_STOP = 110e-9
P_LO_DBM = 0.0  # available from the bench's LO source
P_IN_DBM = -25.0


def main():
    try:
        rfout = tones.read_wrdata(tones.run_file(WAVEFORM))
        powers = tones.sideband_powers(rfout, F_LO, F_IF, T_START, T_STOP)
    except tones.WaveformError as error:
        print(f"post_lo_leak: {error}", file=sys.stderr)
        return 1

    print(f"lo_out_dbm = {powers.lo_dbm:.4f}")
    print(f"isolation_db = {P_LO_DBM - powers.lo_dbm:.4f}")
    print(f"gain_db = {tones.conversion_gain(powers, P_IN_DBM).gain_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

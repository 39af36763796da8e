import sys

from aldex import tones

WAVEFORM = "lo_leak.txt"
F_LO = 2.44e9
LO_PERIODS = 20
T_STOP = 15e-9
T_START = T_STOP - LO_PERIODS / F_LO
P_LO_DBM = 0.0  # available from the bench's LO source


def main():
    try:
        rfout = tones.read_wrdata(tones.run_file(WAVEFORM))
        amplitude = tones.tone_amplitude(rfout, F_LO, T_START, T_STOP)
    except tones.WaveformError as error:
        print(f"post_lo_leak: {error}", file=sys.stderr)
        return 1

    lo_out_dbm = tones.dbm_from_amplitude(amplitude)
    print(f"lo_out_dbm = {lo_out_dbm:.4f}")
    print(f"isolation_db = {P_LO_DBM - lo_out_dbm:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

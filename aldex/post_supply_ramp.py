import os
import sys

from aldex import tones
from aldex.post_power_down import settling_ns

WAVEFORM = "supply_ramp.txt"
RAMP_NS = 1000.0  # 0 V to the corner's supply, in the deck
VDD_MIN = 1.71  # the lowest supply of the specification


def ramp_crossing(vdd):
    """Time at which the ramp reaches the lowest supply."""
    if not vdd >= VDD_MIN:
        raise tones.WaveformError(f"the corner's supply {vdd} V is below {VDD_MIN} V")
    return RAMP_NS * 1e-9 * VDD_MIN / vdd


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("post_supply_ramp: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        startup_ns = settling_ns(WAVEFORM, ramp_crossing(vdd))
    except tones.WaveformError as error:
        print(f"post_supply_ramp: {error}", file=sys.stderr)
        return 1
    print(f"startup_ns = {startup_ns:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

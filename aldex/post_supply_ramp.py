import os
import sys

from aldex import tones
from aldex.post_power_down import settling_ns

WAVEFORM = "supply_ramp.txt"
RAMP_NS = 1000.0  # 0 V to the corner's supply, in the deck
# The pair's bench names its own waveform and ramp: post_supply_ramp WAVEFORM RAMP_NS
VDD_MIN = 1.71  # the lowest supply of the specification


def ramp_crossing(vdd, ramp_ns=RAMP_NS):
    """Time at which the ramp reaches the lowest supply."""
    if not vdd >= VDD_MIN:
        raise tones.WaveformError(f"the corner's supply {vdd} V is below {VDD_MIN} V")
    return ramp_ns * 1e-9 * VDD_MIN / vdd


def main(argv=()):
    waveform, ramp_ns = WAVEFORM, RAMP_NS
    if argv:
        if len(argv) != 2:
            print("post_supply_ramp: give both WAVEFORM and RAMP_NS, or neither", file=sys.stderr)
            return 1
        try:
            waveform, ramp_ns = argv[0], float(argv[1])
        except ValueError:
            print(f"post_supply_ramp: ramp '{argv[1]}' is not a number of ns", file=sys.stderr)
            return 1
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("post_supply_ramp: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        startup_ns = settling_ns(waveform, ramp_crossing(vdd, ramp_ns))
    except tones.WaveformError as error:
        print(f"post_supply_ramp: {error}", file=sys.stderr)
        return 1
    print(f"startup_ns = {startup_ns:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

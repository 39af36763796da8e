import re
import sys
from pathlib import Path

from aldex import tones

LOG = "run.log"

# ngspice falls back to a transient run (optran) when Newton, gmin and source
# stepping all fail, and says so only in its log
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)
OP_DONE = re.compile(r"^\s*No\. of Data Rows\s*:\s*1\s*$", re.MULTILINE)


class OperatingPointError(ValueError):
    pass


def check_operating_point(path):
    """Refuse an ngspice log whose operating point is missing or came from a transient run."""
    path = Path(path)
    if not path.is_file():
        raise OperatingPointError(f"{path}: ngspice log not found")
    text = path.read_text(errors="replace")
    found = TRANSIENT_OP.search(text)
    if found:
        number = text.count("\n", 0, found.start()) + 1
        raise OperatingPointError(f"{path} line {number}: the operating point came from a transient run, not from .op")
    if not OP_DONE.search(text):
        raise OperatingPointError(f"{path}: no operating point finished")


def main():
    try:
        check_operating_point(tones.run_file(LOG))
    except (tones.WaveformError, OperatingPointError) as error:
        print(f"oplog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

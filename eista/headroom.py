"""The smallest margin of each mode in the headroom record: python3 -m eista.headroom RECORD MODE...

RECORD holds lines "refsel=M corner device = margin" and "refsel=M corner failed: why", as make headroom
writes them. The exit status is 1 when a line can't be read.
"""

import math
import sys
from pathlib import Path


class RecordError(ValueError):
    """A headroom record line that is neither a margin nor a failed run."""


def smallest_margin(lines, mode):
    """The summary line of one mode: its smallest margin in mV with device and corner, or none where a run failed."""
    label = f"refsel={mode}"
    smallest = None
    failed = False
    for line in lines:
        words = line.split()
        if not words or words[0] != label:
            continue
        if len(words) >= 3 and words[2] == "failed:":
            failed = True
            continue
        if len(words) != 5 or words[3] != "=":
            raise RecordError(f"not a margin: {line.strip()[:80]!r}")
        try:
            margin = float(words[4])
        except ValueError:
            margin = math.nan
        if not math.isfinite(margin):
            raise RecordError(f"not a number: {line.strip()[:80]!r}")
        if smallest is None or margin < smallest[0]:
            smallest = (margin, words[2], words[1])
    if failed or smallest is None:
        return f"# smallest margin, {label}: none, a run failed"
    margin, device, corner = smallest
    return f"# smallest margin, {label}: {margin * 1000:.1f} mV, {device} at {corner}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m eista.headroom RECORD MODE...", file=sys.stderr)
        return 2
    path = Path(argv[0])
    if not path.is_file():
        print(f"# smallest margin failed: {path} is missing")
        return 1
    lines = path.read_text().splitlines()
    status = 0
    for mode in argv[1:]:
        try:
            print(smallest_margin(lines, mode))
        except RecordError as error:
            print(f"# smallest margin, refsel={mode} failed: {error}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

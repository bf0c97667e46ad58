# ------------------------------------------------------------------------------
# pending.py               Rows missed by one signoff sim, against pending
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\w+), (.*)$")
PREFIX = "readeq:spec:"


def row_states(text):
    """Each row that signoff sim printed, with whether it was met."""
    states = {}
    for line in text.splitlines():
        found = ROW.match(line.strip())
        if found:
            name, status = found.groups()
            states[name] = states.get(name, True) and status.startswith("met")
    if not states:
        raise ValueError("no row lines in the signoff sim output")
    return states


def pending_keys(text):
    keys = set()
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if len(reason.split()) < 3:
            raise ValueError(f"pending row without a reason: {line}")
        keys.add(key)
    return keys


def unlisted_misses(sim_text, pending_text):
    """Rows that the run missed and signoff/pending does not hold."""
    keys = pending_keys(pending_text)
    return sorted(name for name, met in row_states(sim_text).items()
                  if not met and PREFIX + name not in keys)


def main(argv):
    if len(argv) != 2:
        print("usage: python -m readeq.pending SIM_OUTPUT PENDING", file=sys.stderr)
        return 2
    try:
        misses = unlisted_misses(Path(argv[0]).read_text(), Path(argv[1]).read_text())
    except (OSError, ValueError) as error:
        print(f"error: {error}")
        return 1
    if misses:
        print("missed and not in signoff/pending: " + ", ".join(misses))
        return 1
    print("every row missed is in signoff/pending")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

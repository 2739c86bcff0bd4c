"""Print signoff/pending and refuse it while an accuracy check stands on it."""

import re
import sys
from pathlib import Path

# signoff's accuracy checks, and our own accuracy figures, by the check part of the key
ACCURACY = ("arcs", "reference", "accuracy", "median", "slack", "unseen", "proof", "property")
# Items of signoff's arcs check that it compares only roughly (its own note says so), by the kind
# in NAME:arcs:CELL/CORNER/KIND/...: such a row may stand when signoff itself can't judge our
# figure, and then its reason starts with "tool:". Delays and slews never may.
ROUGH = ("energy", "leakage", "capacitance")
KEY = re.compile(r"^[A-Za-z0-9_.*-]+:[A-Za-z0-9_.*-]+(:\S+)?$")


class PendingError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or not KEY.match(fields[0]):
            raise PendingError(f"{path}:{number}: not a row (KEY REASON): {line!r}")
        rows.append((fields[0], fields[1].strip()))
    return rows


def tool_row(key, reason):
    """A row on one of signoff's roughly judged arcs items whose reason blames signoff itself."""
    parts = key.split(":")
    if len(parts) != 3 or parts[1] != "arcs" or not reason.startswith("tool:"):
        return False
    item = parts[2].split("/")
    return len(item) >= 4 and item[2] in ROUGH


def accuracy_rows(rows):
    """Rows whose check is an accuracy figure."""
    found = []
    for key, reason in rows:
        check = key.split(":")[1].lower()
        if any(word in check for word in ACCURACY) and not tool_row(key, reason):
            found.append((key, reason))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = read(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    print(f"signoff/pending: {len(rows)} open rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    bad = accuracy_rows(rows)
    for key, _ in bad:
        print(f"pending: accuracy check {key} stands on the list", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

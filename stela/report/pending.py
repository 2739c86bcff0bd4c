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
# A cell that stela merge leaves out of a library for a failed proof stands on the list with this
# reason on each of its rows, and every such row counts as an accuracy row.
LEFT_OUT = "left out by its proof"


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
        if reason.startswith(LEFT_OUT) or (any(word in check for word in ACCURACY) and not tool_row(key, reason)):
            found.append((key, reason))
    return found


# rows written by stela merge

def worst_error_text(proof):
    if proof.worst_error_ps is None:
        return "no estimate"
    return f"{proof.worst_error_ps:.2f} ps"


def _stale(line, proof_keys, present_keys):
    if not line.strip() or line.lstrip().startswith("#"):
        return False
    key, reason = line.split(None, 1)
    if any(key == proof_key or key.startswith(proof_key + "/") for proof_key in proof_keys):
        return True
    return key in present_keys and reason.strip().startswith(LEFT_OUT)


def with_proof_rows(path, name, corner, proofs):
    """The text of the pending list at path with the proof rows of these cells under configuration
    name written afresh: their old rows go, every other line stays as it was, and each cell whose
    proof did not hold gets its two rows at the end."""
    proofs = list(proofs)
    read(path)
    # newline="" so that the lines we keep come back byte for byte
    with open(path, newline="") as handle:
        lines = handle.read().splitlines(keepends=True)

    proof_keys = {f"{name}:proof:{proof.cell}/{corner}" for proof in proofs}
    present_keys = {f"{name}:liberty:{proof.cell}/{corner}/present" for proof in proofs}
    kept = [line for line in lines if not _stale(line, proof_keys, present_keys)]

    rows = []
    for proof in sorted(proofs, key=lambda proof: proof.cell):
        if proof.held:
            continue
        key = f"{name}:proof:{proof.cell}/{corner}"
        rows.append(f"{key}   {LEFT_OUT}: {proof.reason}; worst proof error {worst_error_text(proof)} "
                    f"(written by stela merge from {proof.path})")
        rows.append(f"{name}:liberty:{proof.cell}/{corner}/present   {LEFT_OUT}: see {key}")
    for row in rows:
        if not KEY.match(row.split()[0]):
            raise PendingError(f"{path}: stela merge would write a row it cannot read back: {row!r}")

    text = "".join(kept)
    if rows and text and not text.endswith(("\n", "\r")):
        text += "\n"
    return text + "".join(row + "\n" for row in rows)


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

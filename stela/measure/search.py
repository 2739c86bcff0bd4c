"""Parse the STELA lines a constraint deck echoes and audit each search point."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

SPEC = Path(__file__).parents[1] / "spec.toml"

REASONS = ("failed reference", "count exceeded", "unclosed bracket", "reversal")

# Offsets are echoed with a handful of digits and subtracted, so every
# comparison between offsets allows this much slack.
SLACK_PS = 1e-6

# ngspice echoes a number with six significant digits
ECHO_RELATIVE = 1e-5

# Field kinds
COUNT = "count"
FINITE = "finite"
NUMBER = "number"

SCHEMAS = {
    "REF": {
        "point": COUNT,
        "offset_ps": FINITE,
        "ckq_ps": NUMBER,
        "q90_ps": NUMBER,
        "check_ps": NUMBER,
        "status": ("ok", "fail"),
    },
    "TRIAL": {
        "point": COUNT,
        "phase": ("bracket", "bisect", "listed"),
        "n": COUNT,
        "offset_ps": FINITE,
        "level": FINITE,
        "ckq_ps": NUMBER,
        "verdict": ("pass", "fail"),
    },
    "POINT": {
        "point": COUNT,
        "pass_ps": NUMBER,
        "fail_ps": NUMBER,
        "bracket": COUNT,
        "bisect": COUNT,
        "status": ("closed", "unclosed", "count", "noref", "listed"),
    },
}


@dataclass(frozen=True)
class Record:
    kind: str
    fields: dict
    line: str

    def __getitem__(self, key):
        return self.fields[key]


@dataclass(frozen=True)
class Limits:
    start_step_ps: float
    least_step_ps: float
    max_bracket_steps: int
    max_bisect_steps: int
    resolution_ps: float
    close_ckq_ps: float
    least_bracket_ps: float
    relaxed_agree_ps: float
    max_relaxed_doublings: int


class Outcome:
    """Either the passing end of a search in ps, or a failure reason with no number."""

    __slots__ = ("_value", "reason")

    def __init__(self, value=None, reason=None):
        if (value is None) == (reason is None):
            raise ValueError("an outcome is exactly one of a value or a reason")
        if reason is not None and reason not in REASONS:
            raise ValueError(f"unknown failure reason {reason!r}")
        if value is not None:
            value = float(value)
            if not math.isfinite(value):
                raise ValueError(f"outcome value must be finite, got {value}")
        object.__setattr__(self, "_value", value)
        object.__setattr__(self, "reason", reason)

    @classmethod
    def passing(cls, value):
        return cls(value=value)

    @classmethod
    def failure(cls, reason):
        return cls(reason=reason)

    @property
    def ok(self):
        return self.reason is None

    @property
    def value(self):
        if self.reason is not None:
            raise ValueError(f"search failed ({self.reason}), there is no value")
        return self._value

    def __float__(self):
        return self.value

    def __setattr__(self, name, value):
        raise AttributeError("Outcome is immutable")

    def __eq__(self, other):
        if not isinstance(other, Outcome):
            return NotImplemented
        return (self._value, self.reason) == (other._value, other.reason)

    def __hash__(self):
        return hash((self._value, self.reason))

    def __repr__(self):
        if self.reason is not None:
            return f"Outcome.failure({self.reason!r})"
        return f"Outcome.passing({self._value!r})"


# Parsing

def _generic(text):
    try:
        return int(text)
    except ValueError:
        pass
    try:
        return float(text)
    except ValueError:
        return text


def _typed(text, kind):
    if isinstance(kind, tuple):
        if text not in kind:
            raise ValueError(f"{text!r} is not one of {', '.join(kind)}")
        return text
    number = float(text)
    if kind == NUMBER:
        if math.isinf(number):
            raise ValueError(f"{text!r} is infinite")
        return number
    if not math.isfinite(number):
        raise ValueError(f"{text!r} is not a finite number")
    if kind == FINITE:
        return number
    if number < 0 or number != int(number):
        raise ValueError(f"{text!r} is not a count")
    return int(number)


def _parse(line):
    words = line.split()
    if len(words) < 2:
        raise ValueError("no kind")
    kind, pairs = words[1], words[2:]

    raw = {}
    for pair in pairs:
        key, equals, text = pair.partition("=")
        if not equals or not key or not text:
            raise ValueError(f"{pair!r} is not key=value")
        if key in raw:
            raise ValueError(f"{key} given twice")
        raw[key] = text

    schema = SCHEMAS.get(kind, {})
    missing = [key for key in schema if key not in raw]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")

    fields = {}
    for key, text in raw.items():
        if key in schema:
            try:
                fields[key] = _typed(text, schema[key])
            except ValueError as error:
                raise ValueError(f"{key}: {error}") from None
        else:
            fields[key] = _generic(text)
    return Record(kind, fields, line)


def parse_lines(lines):
    """Return a Record for every line starting with "STELA ", in order."""
    records = []
    for line in lines:
        line = line.rstrip("\r\n")
        if not line.startswith("STELA "):
            continue
        try:
            records.append(_parse(line))
        except ValueError as error:
            raise ValueError(f"unparsed STELA line {line!r}: {error}") from None
    return records


# Limits

def load_limits(path=SPEC):
    with open(path, "rb") as file:
        spec = tomllib.load(file)
    if "search" not in spec:
        raise ValueError(f"{path}: no [search] table")
    table = spec["search"]

    names = Limits.__dataclass_fields__
    missing = [name for name in names if name not in table]
    extra = [name for name in table if name not in names]
    if missing or extra:
        raise ValueError(f"{path} [search]: missing {missing}, unknown {extra}")

    values = {}
    for name, field in names.items():
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{path} [search] {name}: not a number")
        if field.type is int and not isinstance(value, int):
            raise ValueError(f"{path} [search] {name}: not a whole count")
        values[name] = field.type(value)
    return Limits(**values)


# Audit

def first_step(limits, previous_miss=None):
    """The first bracket step of a search: half the miss of the deck's previous guess, at least
    least_step_ps, or start_step_ps where no closed search came just before in the deck."""
    if previous_miss is None:
        return limits.start_step_ps
    return max(limits.least_step_ps, previous_miss / 2)


def _check_steps(records, limits):
    """Every search's first bracket step against the rule, from the deck's previous point."""
    order = list(dict.fromkeys(record["point"] for record in records if record.kind in SCHEMAS))
    previous_miss, previous_size = None, 0.0
    for point in order:
        trials = [r for r in records if r.kind == "TRIAL" and r["point"] == point and r["phase"] == "bracket"]
        claims = [r for r in records if r.kind == "POINT" and r["point"] == point]
        if any(r["phase"] == "listed" for r in records if r.kind == "TRIAL" and r["point"] == point):
            return
        if len(trials) >= 2:
            guess, second = trials[0]["offset_ps"], trials[1]["offset_ps"]
            expected = first_step(limits, previous_miss)
            # each echoed number may be off by its last digit: the two offsets here, and half the
            # previous point's answer and guess, whose difference gave the step
            slack = ECHO_RELATIVE * (abs(guess) + abs(second) + previous_size / 2) + SLACK_PS
            if abs(abs(second - guess) - expected) > slack:
                raise ValueError(f"point {point}: first bracket step {abs(second - guess):g} ps, "
                                 f"the rule gives {expected:g} ps: {trials[1].line!r}")
        previous_miss, previous_size = None, 0.0
        if trials and len(claims) == 1 and claims[0]["status"] == "closed":
            previous_miss = abs(claims[0]["pass_ps"] - trials[0]["offset_ps"])
            previous_size = abs(claims[0]["pass_ps"]) + abs(trials[0]["offset_ps"])


def _check_sequence(point, trials):
    expected = {"bracket": 0, "bisect": 0}
    bisecting = False
    for trial in trials:
        phase = trial["phase"]
        if phase == "bracket" and bisecting:
            raise ValueError(f"point {point}: bracket trial after bisection: {trial.line!r}")
        bisecting = phase == "bisect"
        if trial["n"] != expected[phase]:
            raise ValueError(f"point {point}: trial out of sequence: {trial.line!r}")
        expected[phase] += 1


def _reference_holds(ref, limits):
    if ref["status"] != "ok":
        return False
    ckq, check = ref["ckq_ps"], ref["check_ps"]
    if math.isnan(ckq) or math.isnan(check):
        return False
    return abs(ckq - check) <= limits.relaxed_agree_ps + SLACK_PS


def _check_claim(point, claim, pass_end, fail_end):
    for key, end in (("pass_ps", pass_end), ("fail_ps", fail_end)):
        claimed = claim[key]
        if end is None:
            agree = math.isnan(claimed)
        else:
            agree = not math.isnan(claimed) and abs(claimed - end) <= SLACK_PS
        if not agree:
            found = "nan" if end is None else f"{end:g}"
            raise ValueError(f"point {point}: deck claims {key}={claimed:g}, trials give {found}: {claim.line!r}")


def _closed_near_limit(point, claim, trials, pass_end, fail_end, limits):
    """A capture judged by pushout closes only when the passing end's CK-to-Q lies within
    close_ckq_ps of the limit that the deck echoes, or the bracket is least_bracket_ps wide."""
    if claim["status"] != "closed":
        return True
    if "limit_ps" not in claim.fields:
        raise ValueError(f"point {point}: closed point without limit_ps: {claim.line!r}")
    limit = claim["limit_ps"]
    if not isinstance(limit, (int, float)):
        raise ValueError(f"point {point}: limit_ps is not a number: {claim.line!r}")
    if math.isnan(limit):
        return True
    if pass_end - fail_end <= limits.least_bracket_ps + SLACK_PS:
        return True
    ckq = next(trial["ckq_ps"] for trial in trials if trial["verdict"] == "pass" and trial["offset_ps"] == pass_end)
    return not math.isnan(ckq) and limit - ckq <= limits.close_ckq_ps + ECHO_RELATIVE * abs(limit) + SLACK_PS


def audit(records, point, limits):
    """Recompute one point's search from its REF and TRIAL records and return an Outcome."""
    mine = [record for record in records if record.kind in SCHEMAS and record["point"] == point]
    refs = [record for record in mine if record.kind == "REF"]
    trials = [record for record in mine if record.kind == "TRIAL"]
    claims = [record for record in mine if record.kind == "POINT"]

    # Log shape
    if any(record["phase"] == "listed" for record in trials) or any(c["status"] == "listed" for c in claims):
        raise ValueError(f"point {point}: listed trials are not a search")
    if len(claims) != 1:
        raise ValueError(f"point {point}: expected one POINT line, found {len(claims)}")
    if len(refs) > 1:
        raise ValueError(f"point {point}: expected at most one REF line, found {len(refs)}")
    _check_sequence(point, trials)

    # Recomputed bracket
    passes = [trial["offset_ps"] for trial in trials if trial["verdict"] == "pass"]
    fails = [trial["offset_ps"] for trial in trials if trial["verdict"] == "fail"]
    pass_end = min(passes, default=None)
    fail_end = max(fails, default=None)
    reversed_ = pass_end is not None and fail_end is not None and pass_end <= fail_end

    # A pass below a fail leaves no single bracket, so the deck's claimed ends
    # are not compared, and the point is reported as a reversal instead.
    if not reversed_:
        _check_claim(point, claims[0], pass_end, fail_end)

    bracket_steps = max(sum(trial["phase"] == "bracket" for trial in trials) - 1, 0)
    bisect_steps = sum(trial["phase"] == "bisect" for trial in trials)

    if not refs or not _reference_holds(refs[0], limits):
        return Outcome.failure("failed reference")
    if bracket_steps > limits.max_bracket_steps or bisect_steps > limits.max_bisect_steps:
        return Outcome.failure("count exceeded")
    if reversed_:
        return Outcome.failure("reversal")
    if pass_end is None or fail_end is None:
        return Outcome.failure("unclosed bracket")
    if pass_end - fail_end > limits.resolution_ps + SLACK_PS:
        return Outcome.failure("unclosed bracket")
    if not _closed_near_limit(point, claims[0], trials, pass_end, fail_end, limits):
        return Outcome.failure("unclosed bracket")
    return Outcome.passing(pass_end)


def _check_rows(records):
    """The points of a row share one relaxed reference, so their REF lines must give the same one."""
    rows = {}
    for record in records:
        if record.kind != "REF" or "row" not in record.fields:
            continue
        shared = tuple(record[key] for key in ("offset_ps", "ckq_ps", "q90_ps", "check_ps", "status"))
        first = rows.setdefault(record["row"], (shared, record))
        same = all(a == b or (isinstance(a, float) and isinstance(b, float) and math.isnan(a) and math.isnan(b))
                   for a, b in zip(first[0], shared))
        if not same:
            raise ValueError(f"row {record['row']}: two references, {first[1].line!r} and {record.line!r}")


def audit_all(lines, limits):
    """Audit every point that appears in a deck's output, in order of first appearance."""
    records = parse_lines(lines)
    points = dict.fromkeys(record["point"] for record in records if record.kind in SCHEMAS)
    if not points:
        raise ValueError("no search points in the deck output")
    _check_rows(records)
    _check_steps(records, limits)
    return {point: audit(records, point, limits) for point in points}

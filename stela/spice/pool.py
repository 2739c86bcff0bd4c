"""Parallel ngspice batch runs with a result cache."""

from __future__ import annotations

import functools
import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from joblib import Parallel, delayed

TAIL_LINES = 40
ENTRY_KEYS = ("deck", "status", "lines", "ngspice")

_reference = re.compile(r"^\s*\.(include|inc|lib)\s+(.*)$", re.IGNORECASE)
_token = re.compile(r"\"([^\"]*)\"|'([^']*)'|(\S+)")
_measure_miss = re.compile(r"^Error: measure\s+\S+\s+.*:\s*out of interval\s*$")
# A transient that gives up is reported on a line of its own, and the measures that then
# miss their interval would otherwise pass as ordinary misses. A deck runs such a transient
# once more and says so on a STELA RETRY line, or says on a STELA LATE line that it gave up
# after the last time it measures, so only aborts beyond those lines fail it.
_aborted = re.compile(r"simulation\(s\) aborted", re.IGNORECASE)

# ngspice can also give up on the very last step of a run, 8e-23 s short of its stop time,
# which a deck's first text reads as a run that ended, so no line accounts for the abort.
# A deck may therefore carry a second text that also reports a run stopping short by so
# little (on a STELA LATE line), and a deck that fails by an abort that no line accounts for
# is run once more as that text and judged afresh: the same simulation, now accounted for,
# while an abort outside every wrapped run still fails it.
_unaccounted = "analysis aborted, "


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    inputs: dict[str, str] = field(default_factory=dict)
    again: str | None = None


@dataclass
class Result:
    status: str
    lines: list[str]
    returncode: int | None
    log_tail: str
    cached: bool = False
    reason: str = ""
    again: bool = False
    seconds: float | None = None


# ngspice version

@functools.cache
def ngspice_version() -> str:
    try:
        run = subprocess.run(["ngspice", "--version"], capture_output=True,
                             text=True, errors="replace")
    except FileNotFoundError:
        raise RuntimeError("ngspice not found on PATH") from None
    for line in run.stdout.splitlines():
        if re.search(r"ngspice-\S+", line):
            return line.strip("* \t")
    raise RuntimeError(f"ngspice --version names no version (exit {run.returncode})")


# Files a deck reads

def _references(text: str) -> list[tuple[str, int]]:
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = _reference.match(line)
        if not match:
            continue
        tokens = [next(group for group in token.groups() if group is not None)
                  for token in _token.finditer(match.group(2))]
        # A one-word .lib opens a section of a library file, it reads nothing.
        if not tokens or (match.group(1).lower() == "lib" and len(tokens) < 2):
            continue
        found.append((tokens[0], number))
    return found


# Digests and references are kept per process and reused while size and
# mtime are unchanged, so the sky130 library is read once per process.
_scanned: dict[str, tuple[tuple[int, int], str, list[tuple[str, int]]]] = {}


def _scan(path: str) -> tuple[str, list[tuple[str, int]]]:
    status = os.stat(path)
    stamp = (status.st_mtime_ns, status.st_size)
    known = _scanned.get(path)
    if known and known[0] == stamp:
        return known[1], known[2]
    data = Path(path).read_bytes()
    digest = hashlib.sha256(data).hexdigest()
    references = _references(data.decode("utf-8", errors="replace"))
    _scanned[path] = (stamp, digest, references)
    return digest, references


def _walk(deck: Deck, folder: str | os.PathLike) -> list[tuple[str, str | None]]:
    base = os.path.abspath(folder)
    inputs = {os.path.normpath(os.path.join(base, name)): text
              for name, text in deck.inputs.items()}
    order: list[tuple[str, str | None]] = []
    seen: set[str] = set()

    def visit(text_references, including, source):
        for reference, number in text_references:
            path = os.path.normpath(os.path.join(including, os.path.expanduser(reference)))
            if path in seen:
                continue
            seen.add(path)
            if path in inputs:
                order.append((path, None))
                visit(_references(inputs[path]), os.path.dirname(path), path)
                continue
            try:
                digest, references = _scan(path)
            except (FileNotFoundError, NotADirectoryError, IsADirectoryError):
                raise FileNotFoundError(
                    f"{path} not found (read by {source}, line {number})") from None
            order.append((path, digest))
            visit(references, os.path.dirname(path), path)

    visit(_references(deck.text), base, f"deck {deck.name}")
    return order


def referenced_files(deck: Deck, folder: str | os.PathLike = ".") -> list[Path]:
    """Files the deck reads when it runs in folder, in reading order."""
    return [Path(path) for path, _ in _walk(deck, folder)]


def cache_key(deck: Deck, folder: str | os.PathLike = ".") -> str:
    key = hashlib.sha256()

    def feed(data: str | bytes):
        if isinstance(data, str):
            data = data.encode()
        key.update(len(data).to_bytes(8, "little"))
        key.update(data)

    feed(deck.text)
    for name in sorted(deck.inputs):
        feed(name)
        feed(deck.inputs[name])
    for _, digest in _walk(deck, folder):
        if digest is not None:
            feed(digest)
    feed(ngspice_version())
    return key.hexdigest()


# Cache entries

def _load_entry(path: Path) -> tuple[list[str], float | None] | None:
    if not path.exists():
        return None
    try:
        entry = json.loads(path.read_text())
        problem = None
        if not isinstance(entry, dict) or any(name not in entry for name in ENTRY_KEYS):
            problem = "missing keys"
        elif entry["status"] != "ok":
            problem = f"status {entry['status']!r}"
        elif not isinstance(entry["lines"], list) or not all(
                isinstance(line, str) for line in entry["lines"]):
            problem = "lines is not a list of strings"
        elif "core_seconds" in entry and (isinstance(entry["core_seconds"], bool)
                                          or not isinstance(entry["core_seconds"], (int, float))):
            problem = "core_seconds is not a number"
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        problem = str(error)
    if problem:
        print(f"pool: warning: ignoring garbled cache entry {path} ({problem}), "
              "simulating again", file=sys.stderr)
        return None
    return entry["lines"], entry.get("core_seconds")


def _store_entry(path: Path, name: str, lines: list[str], seconds: float | None = None):
    entry = {"deck": name, "status": "ok", "lines": lines, "ngspice": ngspice_version()}
    if seconds is not None:
        entry["core_seconds"] = round(seconds, 3)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.stem, suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(entry, stream, indent=1)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


# One ngspice run

def judge(stdout: str, stderr: str, returncode: int) -> str:
    """Reason the run failed, or an empty string for a good run."""
    if returncode != 0:
        return f"ngspice exited with {returncode}"
    lines = [line.strip() for line in stderr.splitlines() + stdout.splitlines()]
    given_up = [line for line in lines if line.startswith("STELA ABORT")]
    if given_up:
        return f"analysis aborted after its retry: {given_up[0]}"
    aborts = sum(bool(_aborted.search(line)) for line in lines)
    accounted = sum(line.startswith(("STELA RETRY", "STELA LATE")) for line in lines)
    if aborts > accounted:
        message = next((line for line in lines if "timestep too small" in line.lower()), "simulation aborted")
        return f"analysis aborted, {aborts} aborts and {accounted} retried or late: {message}"
    for line in lines:
        if line.startswith(("Error", "ERROR")) and not _measure_miss.match(line):
            return f"ngspice reported: {line}"
    if not any(line.rstrip() == "STELA END" for line in stdout.splitlines()):
        return "no STELA END line"
    return ""


def _simulate(deck: Deck, folder: Path) -> tuple[str, Result]:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck.text)
    for name, text in deck.inputs.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # a worker runs one ngspice at a time, so its children's CPU time is this run's
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, errors="replace")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / "ngspice.out").write_text(run.stdout)
    (folder / "ngspice.err").write_text(run.stderr)

    reason = judge(run.stdout, run.stderr, run.returncode)
    lines = [line.rstrip() for line in run.stdout.splitlines() if line.startswith("STELA ")]
    tail = (run.stdout.splitlines() + run.stderr.splitlines())[-TAIL_LINES:]
    return deck.name, Result("failed" if reason else "ok", lines, run.returncode,
                             "\n".join(tail), reason=reason, seconds=seconds)


def _second(deck: Deck) -> Deck:
    return Deck(deck.name, deck.again, deck.inputs)


def _simulate_twice(deck: Deck, folder: Path) -> tuple[str, Result]:
    """The deck, and its second text when the first failed by an abort that no line accounts for."""
    name, result = _simulate(deck, folder)
    if result.status != "ok" and deck.again is not None and result.reason.startswith(_unaccounted):
        first, spent = result.reason, result.seconds
        name, result = _simulate(_second(deck), folder)
        result.again = True
        result.seconds += spent
        if result.status != "ok":
            result.reason = f"{result.reason} (run again as its second text, after: {first})"
    return name, result


# Progress

# Names run <variant>-<corner>-<full|sample>-<criterion>-<cell>-<what>, with the criterion
# left out where it is the default. The pass-fail criterion holds a hyphen of its own, so
# the cell is found by its drive suffix (dfxtp_1) rather than by position.
_deck_name = re.compile(r"^[a-z]+-[A-Za-z0-9_.]+-(?:full|sample)-(?:[a-z-]+?-)?"
                        r"(?P<cell>[a-z][a-z0-9]*_\d+)(?:-(?P<what>.+))?$")


def describe(name: str) -> tuple[str, str]:
    """Cell and what the deck measures, read from its name, or the whole name and nothing."""
    match = _deck_name.match(name)
    if not match:
        return name, ""
    return match["cell"], (match["what"] or "").replace("-", " ")


def _clock(seconds: float) -> str:
    minutes, seconds = divmod(int(seconds), 60)
    return f"{minutes}m{seconds:02d}s"


class _Tally:
    def __init__(self, total: int, show: bool, start: float):
        self.total = total
        self.show = show
        self.start = start
        self.done = self.cached = self.failed = self.points = 0

    def add(self, result: Result):
        self.done += 1
        self.cached += result.cached
        self.failed += result.status != "ok"
        self.points += sum(line.startswith(("STELA POINT", "STELA DELAY", "STELA DONE"))
                           for line in result.lines)

    def report(self, finished: str):
        if not self.show:
            return
        line = (f"pool: {_clock(time.monotonic() - self.start)} {self.done}/{self.total} decks done "
                f"({self.cached} cached), {self.points} points")
        if self.failed:
            line += f", {self.failed} failed"
        print(f"{line}: {finished}", file=sys.stderr, flush=True)

    def report_cached(self, names: list[str]):
        sources = dict.fromkeys(describe(name)[0] for name in names)
        self.report(f"{', '.join(sources)} from the cache")

    def report_run(self, name: str, result: Result):
        label = " ".join(part for part in describe(name) if part)
        self.report(label if result.status == "ok" else f"{label} failed")


def cost(lines: list[str]) -> dict[str, int]:
    """Transients and time steps of a run, from the STELA TRAN line that a deck's every
    transient echoes; a deck whose runs echo none has no count and is an error."""
    transients = steps = 0
    for line in lines:
        if not line.startswith("STELA TRAN"):
            continue
        words = dict(word.partition("=")[::2] for word in line.split()[2:])
        try:
            count = int(words["steps"])
        except (KeyError, ValueError):
            raise ValueError(f"garbled STELA TRAN line {line!r}") from None
        if count <= 0:
            raise ValueError(f"garbled STELA TRAN line {line!r}")
        transients += 1
        steps += count
    if not transients:
        raise ValueError("the run echoes no STELA TRAN line to count")
    return {"transients": transients, "steps": steps}


@dataclass
class Cost:
    """Decks, table points, transients, time steps and core-seconds of one kind of deck."""
    decks: int = 0
    points: int = 0
    transients: int = 0
    steps: int = 0
    seconds: float = 0.0
    untimed: int = 0

    def add(self, results, points):
        for result in results:
            counted = cost(result.lines)
            self.decks += 1
            self.transients += counted["transients"]
            self.steps += counted["steps"]
            if result.seconds is None:
                self.untimed += 1
            else:
                self.seconds += result.seconds
        self.points += points

    def record(self):
        per_point = {}
        if self.points:
            per_point = {"transients_per_point": round(self.transients / self.points, 2),
                         "core_seconds_per_point": round(self.seconds / self.points, 3)}
        return {"decks": self.decks, "points": self.points, "transients": self.transients, "steps": self.steps,
                "core_seconds": round(self.seconds, 2), "untimed_decks": self.untimed, **per_point}


def retries(results) -> int:
    """Transients that aborted, whether run again or given up after their last measured time,
    and decks that were run again as their second text."""
    return sum(line.startswith(("STELA RETRY", "STELA LATE")) for result in results.values()
               for line in result.lines) + sum(result.again for result in results.values())


# Runner

def run_decks(decks, jobs: int = 2, cache_dir: str | os.PathLike = "build/cache",
              work_dir: str | os.PathLike = "build/run",
              progress: bool = True) -> dict[str, Result]:
    start = time.monotonic()
    decks = list(decks)
    cache_dir = Path(cache_dir)
    work_dir = Path(work_dir)

    # Names become folder names
    names = [deck.name for deck in decks]
    for name in names:
        if not name or name in (".", "..") or "/" in name or os.sep in name:
            raise ValueError(f"deck name {name!r} cannot name a run folder")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise ValueError(f"deck names used twice: {', '.join(duplicates)}")

    # Cache lookup
    tally = _Tally(len(decks), progress, start)
    results: dict[str, Result] = {}
    keys: dict[str, str] = {}
    again_keys: dict[str, str] = {}
    pending = []
    for deck in decks:
        folder = work_dir / deck.name
        keys[deck.name] = cache_key(deck, folder)
        entry = _load_entry(cache_dir / f"{keys[deck.name]}.json")
        again = False
        if deck.again is not None:
            again_keys[deck.name] = cache_key(_second(deck), folder)
            if entry is None:
                # only a deck whose first text failed is ever stored under its second
                entry = _load_entry(cache_dir / f"{again_keys[deck.name]}.json")
                again = entry is not None
        if entry is None:
            pending.append((deck, folder))
        else:
            results[deck.name] = Result("ok", entry[0], None, "", cached=True, again=again, seconds=entry[1])
            tally.add(results[deck.name])
    if results:
        tally.report_cached(list(results))

    # Simulation
    if pending:
        cache_dir.mkdir(parents=True, exist_ok=True)
        runs = Parallel(n_jobs=jobs, backend="loky", return_as="generator_unordered")(
            delayed(_simulate_twice)(deck, folder) for deck, folder in pending)
        for name, result in runs:
            if result.status == "ok":
                key = again_keys[name] if result.again else keys[name]
                _store_entry(cache_dir / f"{key}.json", name, result.lines, result.seconds)
            results[name] = result
            tally.add(result)
            tally.report_run(name, result)

    return {name: results[name] for name in names}

"""Batch ngspice runs for the project's own command benches."""

import fcntl
import hashlib
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+(?:at|from|with|targ|trig)\b.*)?\s*$")
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\S+)|\.?meas\S*\s+\w+\s+(\S+).*failed!)", re.I)
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|Too (few|many) parameters for subcircuit|Undefined parameter")


class SimulationError(RuntimeError):
    pass


def failed_measures(text):
    names = []
    for line in text.splitlines():
        match = FAILED.match(line)
        if match:
            names.append((match[1] or match[2]).lower())
    return names


def errors(text):
    failed = set(failed_measures(text))
    found = []
    for line in text.splitlines():
        if not ERROR.search(line):
            continue
        if FAILED.match(line) or any(f"[{name}]" in line.lower() for name in failed):
            continue
        found.append(line.strip())
    return found


def values(text):
    """Every 'name = number' line, the last one winning. Failed measures are absent."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            number = float(match[2])
            if math.isfinite(number):
                found[match[1].lower()] = number
    for name in failed_measures(text):
        found.pop(name, None)
    return found


INCLUDE = re.compile(r"^\s*\.include\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))\s*$", re.I)
# other ways for a deck to read a file, which the key does not follow
UNKEYED = re.compile(r"^\s*\.(lib|inc)|simulation\s*=|^\s*(source|load|codemodel|osdi)\b", re.I)


def _cards(path, kit, seen=()):
    """The text that ngspice reads from path, with every comment line dropped and every include written
    as the digest of what it holds. Files of the kit, which is installed and never edited, stand by name."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.lstrip().startswith("*"):
            continue
        match = INCLUDE.match(line)
        if not match and UNKEYED.search(line):
            raise SimulationError(f"{path}: '{line.strip()}' reads a file that the key of a kept run would not follow")
        if match:
            name = next(group for group in match.groups() if group)
            target = (path.parent / name).resolve()
            if kit and target.is_relative_to(kit):
                line = f".include kit:{target.relative_to(kit)}"
            elif not target.is_file():
                raise SimulationError(f"{path}: no file {name} to include")
            else:
                digest = hashlib.sha256(_cards(target, kit, (*seen, path)).encode()).hexdigest()
                line = f".include sha256:{digest}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck_key(deck, environ=os.environ):
    """A digest of all that a batch run of deck depends on: the deck with what it includes, the start-up
    file that ngspice reads, and ngspice's own version. Comments and the places of files play no part,
    so the same deck written by two benches has the same key."""
    deck = Path(deck)
    kit = Path(environ["PDK_ROOT"]).resolve() if environ.get("PDK_ROOT") else None
    startup = Path(environ.get("SPICE_USERINIT_DIR") or deck.parent) / ".spiceinit"
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout
    digest = hashlib.sha256()
    for part in (version, startup.read_text() if startup.is_file() else "", _cards(deck, kit)):
        digest.update(part.encode() + b"\0")
    return digest.hexdigest()


def _simulate(deck, log):
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    found = errors(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"{deck}: " + ("; ".join(found[:3]) or f"exit code {done.returncode}"))
    return text


def run(deck, cache=None):
    """Run a deck in its own folder and return the log text. Any ngspice error raises.

    With cache (a folder), a deck whose key is already there is not simulated again: the log of the
    same deck's earlier run is copied beside it, and a line on stdout says so. Two benches that reach
    the same deck at once take turns, so it runs once. Only a run without errors is kept."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    if cache is None:
        return _simulate(deck, log)
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    key = deck_key(deck)
    kept, first = cache / f"{key}.log", cache / f"{key}.deck"
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.is_file() and first.is_file():
            text = kept.read_text(errors="replace")
            if errors(text):
                raise SimulationError(f"{kept}: a kept log with errors")
            log.write_text(text)
            print(f"{deck.name}: not simulated again; the log is that of the same deck run as {first.read_text().strip()}")
            return text
        text = _simulate(deck, log)
        for path, content in ((first, f"{deck}\n"), (kept, text)):
            handle, part = tempfile.mkstemp(dir=cache, prefix=path.name)
            with os.fdopen(handle, "w") as stream:
                stream.write(content)
            os.replace(part, path)
        return text


def need(found, names, where):
    """The named values, or an error naming those that are missing."""
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"{where}: no value for {', '.join(missing[:6])}" + " and more" * (len(missing) > 6))
    return [found[name.lower()] for name in names]

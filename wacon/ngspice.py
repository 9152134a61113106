"""Batch ngspice runs for the project's own command benches."""

import math
import re
import subprocess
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


def run(deck):
    """Run a deck in its own folder and return the log text. Any ngspice error raises."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    found = errors(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"{deck}: " + ("; ".join(found[:3]) or f"exit code {done.returncode}"))
    return text


def need(found, names, where):
    """The named values, or an error naming those that are missing."""
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"{where}: no value for {', '.join(missing[:6])}" + " and more" * (len(missing) > 6))
    return [found[name.lower()] for name in names]

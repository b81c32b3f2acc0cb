"""Bench decks on the extracted netlists."""

import math
import os
import re
from pathlib import Path

from bide import characterise, library

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s+(?:at|from|to|trig|targ)=\s*\S+)*$")
# An aborted transient leaves the measures of the part that ran, so they must not be read as figures.
FAILED = re.compile(r"\berror\b|\bfailed\b|out of interval|not available|simulation\(s\) aborted|timestep too small",
                    re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def deck_path(name, config="signoff/bf33.toml"):
    """The deck of a [[bench]] of the configuration."""
    try:
        entries = library.read_toml(config, "configuration").get("bench", [])
    except library.PendingError as error:
        raise BenchError(str(error)) from error
    decks = [entry.get("deck") for entry in entries if entry.get("name") == name]
    if len(decks) != 1 or not decks[0]:
        raise BenchError(f"{config}: no [[bench]] {name} with a deck")
    path = Path(decks[0])
    if not path.exists():
        raise BenchError(f"{path}: the deck of bench {name} is missing")
    return path


def netlists(cells, folder="build/extracted"):
    paths = [Path(folder) / f"{cell}.spice" for cell in cells]
    missing = [str(p) for p in paths if not p.exists()]
    if missing:
        raise BenchError(f"no extracted netlist {', '.join(missing)} (run make extract)")
    return paths


def compose(deck, corner, netlist_paths):
    """The deck behind its title, with the corner's models, temperature, vdd and the cells."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{deck}: the first line must be the deck's title")
    head = [
        lines[0],
        f".lib {os.path.expandvars(characterise.MODELS)} mos_{corner.process}",
        *(f".include {Path(p).resolve()}" for p in netlist_paths),
        f".temp {corner.temp:.12g}",
        f".param vdd={corner.vdd:.12g}",
    ]
    return "\n".join(head + lines[1:]) + "\n"


def figures(log_text, source, names=()):
    """Every "name = number" that a run printed; a failed measure or a missing name fails."""
    found = {}
    for line in log_text.splitlines():
        text = line.strip()
        if FAILED.search(text):
            raise BenchError(f"{source}: ngspice reported {text!r}")
        match = FIGURE.match(text)
        if not match:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{source}: {name} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is {match.group(2)}")
        if name in found and found[name] != value:
            raise BenchError(f"{source}: {name} was printed twice, {found[name]} and {value}")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"{source}: ngspice printed no {', '.join(missing)}")
    return found


def run(name, corner, folder, names=(), config="signoff/bf33.toml", extracted="build/extracted"):
    """Run one bench at one corner in its own folder; return what it printed."""
    deck = deck_path(name, config)
    text = compose(deck, corner, netlists(library.configured_cells(config), extracted))
    try:
        log_text, _ = characterise.run_deck(text, folder, name)
    except characterise.CharacteriseError as error:
        raise BenchError(str(error)) from error
    return figures(log_text, f"{name} at {corner.name}", names)

"""The bf33 cell list and the open items of signoff/pending."""

import re
import tomllib
from pathlib import Path

# Cells of the first release, with their functions
FIRST_RELEASE = {
    "bf33_inv_1": "Y = !A",
    "bf33_buf_1": "Y = A",
    "bf33_buf_4": "Y = A",
    "bf33_nand2_1": "Y = !(A & B)",
    "bf33_tie_1": "HI = 1, LO = 0",
    "bf33_tap_1": "well and substrate ties",
    "bf33_fill_1": "fill",
    "bf33_fill_2": "fill",
    "bf33_fnand2_1": "Y = !(A & B), floats while A & B & !C",
    "bf33_fnor2_1": "Y = !(A | B), floats while (A | B) & !C",
    "bf33_faoi21_1": "Y = !(A1 & A2 | B), floats while (A1 & A2 | B) & !C",
    "bf33_c2_1": "Muller C-element",
    "bf33_c2r_1": "Muller C-element with reset",
    "bf33_mutex2_1": "mutual exclusion element",
    "bf33_dly_1": "delay element, rising edge delayed",
}

# an item may name a when condition, as in delay/R1-G1@!R2/rise
KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./@!-]+)*$")


class PendingError(ValueError):
    pass


def read_pending(path="signoff/pending"):
    """Rows of the pending list as {key: reason}."""
    path = Path(path)
    if not path.exists():
        raise PendingError(f"{path}: no pending list")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not KEY.match(parts[0]) or ":" not in parts[0]:
            raise PendingError(f"{path}:{number}: cannot read {line!r}")
        if parts[0] in rows:
            raise PendingError(f"{path}:{number}: {parts[0]} stands twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def read_toml(path, what):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"{path}: no {what}")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"{path}: cannot read the {what} ({error})") from error


def configured_cells(path="signoff/bf33.toml"):
    config = read_toml(path, "configuration")
    cells = list(config.get("library", {}).get("cells", []))
    cells += [c["name"] for c in config.get("cell", [])]
    # a [[cell]] may give a library cell its own values, such as a vector list
    return list(dict.fromkeys(cells))


def unlisted_cells(pending, built):
    """Cells of the first release that are neither built nor on the pending list."""
    return [c for c in FIRST_RELEASE if c not in built and f"brief:cell:{c}" not in pending]


def stale_cells(pending, built):
    """brief:cell rows that name a built cell."""
    return [key for key in pending if key.startswith("brief:cell:") and key.split(":", 2)[2] in built]


def corner_libs(path="signoff/bf33.limits.toml"):
    """The Liberty file of each corner, typical first, as the specification lists them."""
    config = read_toml(path, "specification")
    return [lib for corner in config.get("corner", []) for lib in corner.get("lib", [])]

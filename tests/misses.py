"""Listed misses: test cases that fail and stay in without failing the run."""

import re
from pathlib import Path

ROW = re.compile(r"^(tests/\S+\.py::\S+)\s+(\S.*)$")


class MissError(ValueError):
    pass


def read_misses(path):
    """Rows of the list as {test id: reason}."""
    path = Path(path)
    if not path.exists():
        raise MissError(f"{path}: no list of misses")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise MissError(f"{path}:{number}: cannot read {line!r}")
        if match.group(1) in rows:
            raise MissError(f"{path}:{number}: {match.group(1)} stands twice")
        rows[match.group(1)] = match.group(2).strip()
    return rows


def unmatched(rows, collected, files):
    """Rows for a collected test file that name no collected test."""
    return [key for key in rows if key.split("::")[0] in files and key not in collected]

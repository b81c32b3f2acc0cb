"""The list of misses."""

import pytest

from misses import MissError, read_misses, unmatched

CASES = "tests/cases"


def test_list_is_read():
    rows = read_misses("tests/misses")
    assert all(key.startswith("tests/") and reason for key, reason in rows.items())


@pytest.mark.parametrize("case", ["misses_twice", "misses_garbled", "misses_no_reason"])
def test_garbled_list_fails(case):
    with pytest.raises(MissError):
        read_misses(f"{CASES}/{case}")


def test_missing_list_fails(tmp_path):
    with pytest.raises(MissError, match="no list"):
        read_misses(tmp_path / "misses")


def test_row_naming_no_collected_test_is_found():
    rows = {"tests/test_a.py::test_one": "x", "tests/test_b.py::test_two": "y"}
    assert unmatched(rows, {"tests/test_a.py::test_other"}, {"tests/test_a.py"}) == ["tests/test_a.py::test_one"]
    assert unmatched(rows, {"tests/test_a.py::test_one"}, {"tests/test_a.py"}) == []

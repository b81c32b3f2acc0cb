"""Pending list against the cell list."""

import pytest

from bide import library

CASES = "tests/cases"


def test_every_unbuilt_cell_is_pending():
    pending = library.read_pending()
    built = library.configured_cells()
    print(f"built: {built}")
    assert library.unlisted_cells(pending, built) == []
    assert library.stale_cells(pending, built) == []


def test_configured_cells_are_first_release_cells():
    for cell in library.configured_cells():
        assert cell in library.FIRST_RELEASE


def test_cell_missing_from_both_is_found():
    pending = {f"brief:cell:{c}": "x" for c in library.FIRST_RELEASE if c not in ("bf33_inv_1", "bf33_buf_1")}
    assert library.unlisted_cells(pending, ["bf33_inv_1"]) == ["bf33_buf_1"]


def test_built_cell_left_pending_is_found():
    pending = {"brief:cell:bf33_inv_1": "not drawn yet", "brief:cell:bf33_buf_1": "not drawn yet"}
    assert library.stale_cells(pending, ["bf33_inv_1"]) == ["brief:cell:bf33_inv_1"]
    assert library.stale_cells(pending, ["bf33_buf_1"]) == ["brief:cell:bf33_buf_1"]


@pytest.mark.parametrize("case", ["pending_no_reason", "pending_twice", "pending_bad_key"])
def test_garbled_pending_fails(case):
    with pytest.raises(library.PendingError):
        library.read_pending(f"{CASES}/{case}")


def test_missing_pending_fails(tmp_path):
    with pytest.raises(library.PendingError):
        library.read_pending(tmp_path / "pending")

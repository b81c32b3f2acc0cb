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


def test_library_cell_with_its_own_values_is_listed_once(tmp_path):
    config = tmp_path / "bf33.toml"
    config.write_text('[library]\ncells = ["bf33_inv_1", "bf33_mutex2_1"]\n\n'
                      '[[cell]]\nname = "bf33_mutex2_1"\nvectors = ["R1=1"]\n\n[[cell]]\nname = "bf33_frz16"\n')
    assert library.configured_cells(config) == ["bf33_inv_1", "bf33_mutex2_1", "bf33_frz16"]


def test_item_that_names_a_when_condition_is_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("bf33:arcs:bf33_mutex2_1/*/delay/R1-G1@!R2/rise   tool: a reason\n")
    assert list(library.read_pending(path)) == ["bf33:arcs:bf33_mutex2_1/*/delay/R1-G1@!R2/rise"]


def test_when_condition_outside_an_item_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("bf33@!R2:arcs   a reason\n")
    with pytest.raises(library.PendingError):
        library.read_pending(path)

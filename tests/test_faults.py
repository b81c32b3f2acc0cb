"""Planted faults: their files and their entries in the sign-off configuration."""

import subprocess
import tomllib
from pathlib import Path

import pytest

from bide.library import configured_cells

FAULTS = Path("tests/faults")
CONFIG = Path("signoff/bf33.toml")
CHECKS = {"lvs", "logic"}


def entries():
    with CONFIG.open("rb") as handle:
        return tomllib.load(handle).get("fault", [])


def named_files(entry):
    """The files of tests/faults that an entry's patch or build names."""
    words = [entry.get("patch", "")] + entry.get("build", "").split()
    return [Path(word) for word in words if word.startswith(str(FAULTS))]


@pytest.mark.parametrize("path", sorted(FAULTS.iterdir()), ids=lambda p: p.name)
def test_every_fault_file_says_it_is_a_test_bug(path):
    first = path.read_text().splitlines()[0]
    print(f"{path}: {first}")
    assert first.startswith("# deliberate test bug")


@pytest.mark.parametrize("path", sorted(FAULTS.glob("*.patch")), ids=lambda p: p.name)
def test_every_patch_applies_to_the_tree(path):
    run = subprocess.run(["patch", "--dry-run", "--force", "-p1", "-i", str(path)], capture_output=True, text=True)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    assert "offset" not in run.stdout and "fuzz" not in run.stdout


def applied_by_tests():
    """The files of tests/faults that a test module other than this one names, by path or by quoted name."""
    texts = [path.read_text() for path in Path("tests").glob("test_*.py") if path.name != Path(__file__).name]
    return {path for path in FAULTS.iterdir()
            if any(str(path) in text or f'"{path.name}"' in text for text in texts)}


def test_every_fault_file_is_used():
    used = {path for entry in entries() for path in named_files(entry)} | applied_by_tests()
    assert used == set(FAULTS.iterdir())


def test_fault_named_by_a_test_module_counts_as_used():
    applied = applied_by_tests()
    print(sorted(applied))
    assert FAULTS / "frz16_y_swapped.patch" in applied
    assert FAULTS / "c_swapped_schematic.patch" not in applied


def test_fault_file_named_by_no_one_is_found(tmp_path, monkeypatch):
    folder = tmp_path / "tests" / "faults"
    folder.mkdir(parents=True)
    (folder / "named.patch").write_text("# deliberate test bug\n")
    (folder / "unnamed.patch").write_text("# deliberate test bug\n")
    (tmp_path / "tests" / "test_user.py").write_text('PATCH = "tests/faults/named.patch"\n')
    monkeypatch.chdir(tmp_path)
    assert applied_by_tests() == {FAULTS / "named.patch"}


@pytest.mark.parametrize("entry", entries(), ids=lambda e: e["name"])
def test_every_fault_names_an_item_of_a_library_cell(entry):
    check, cell = entry["fails"].split(":")
    assert check in CHECKS
    assert cell in configured_cells()
    assert named_files(entry)
    for path in named_files(entry):
        assert path.exists(), f"{entry['name']}: no {path}"


def test_every_new_fgate_has_both_footer_faults():
    fails = {entry["fails"] for entry in entries() if "footer_removed" in entry["name"]}
    for cell in ("bf33_fnand2_1", "bf33_fnor2_1", "bf33_faoi21_1"):
        assert {f"lvs:{cell}", f"logic:{cell}"} <= fails

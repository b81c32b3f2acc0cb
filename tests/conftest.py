"""Shared test setup."""

from pathlib import Path

import pytest

from misses import read_misses, unmatched

ROOT = Path(__file__).resolve().parent.parent
MISSES = ROOT / "tests" / "misses"


@pytest.fixture(scope="session", autouse=True)
def repo_root():
    # run from the checkout, because the cell readers open cells/ by a relative path
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        yield ROOT


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(config, items):
    # mark each listed miss before -k deselects, so it runs and reports without failing the run
    rows = read_misses(MISSES)
    collected = {item.nodeid for item in items}
    stale = unmatched(rows, collected, {item.nodeid.split("::")[0] for item in items})
    if stale:
        raise pytest.UsageError(f"{MISSES}: no such test {', '.join(stale)}")
    for item in items:
        if item.nodeid in rows:
            item.add_marker(pytest.mark.xfail(reason=rows[item.nodeid], strict=False))


def pytest_terminal_summary(terminalreporter):
    reports = terminalreporter.stats.get("xfailed", []) + terminalreporter.stats.get("xpassed", [])
    if reports:
        terminalreporter.section("listed misses (tests/misses)")
        for report in reports:
            outcome = "still fails" if report in terminalreporter.stats.get("xfailed", []) else "now passes"
            terminalreporter.write_line(f"{report.nodeid}: {outcome}")

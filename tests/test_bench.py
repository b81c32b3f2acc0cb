"""Bench runner: decks, headers and the figures that a run prints."""

import re
from pathlib import Path

import pytest

from bide import bench, characterise
from bide.bench import BenchError

CASES = Path("tests/cases")
SLOW = characterise.Corner("slow_3p0V_125C", "ss", 3.0, 125.0, "lib/bf33_slow_3p0V_125C.lib")


def case(name):
    return (CASES / name).read_text()


# printed figures

def test_figures_are_read_with_their_measure_suffixes():
    found = bench.figures(case("bench_frozen_hold.log"), "case", ["hold_us"])
    assert found["hold_us"] == pytest.approx(17.03495)
    assert found["lowest1"] == pytest.approx(-0.86572)
    assert found["supply"] == 3.0


def test_figures_of_every_measure_kind_are_read():
    found = bench.figures(case("bench_trig_targ.log"), "case", ["delay", "top", "mean", "cross", "level", "area"])
    assert found["delay"] == pytest.approx(7.344721e-10, rel=1e-6, abs=0)
    assert found["top"] == pytest.approx(0.999922)


def test_suffixes_after_several_blanks_are_read():
    assert bench.figures("hold_us = 1.0   from=  0   to=  1e-2\n", "case", ["hold_us"]) == {"hold_us": 1.0}


@pytest.mark.parametrize("name", ["error_pct", "worst_error", "failed_edges", "edges_failed"])
def test_failure_word_inside_a_name_is_read(name):
    assert bench.figures(f"{name} = 0.5\n", "case", [name]) == {name: 0.5}


def test_line_without_a_name_is_skipped():
    assert bench.figures("==========\nhold_us = 1.0\n", "case", ["hold_us"]) == {"hold_us": 1.0}


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="printed no hold_us"):
        bench.figures(case("bench_missing_figure.log"), "case", ["hold_us"])


def test_every_missing_figure_is_named():
    with pytest.raises(BenchError, match="printed no hold_us, leave2$"):
        bench.figures(case("bench_missing_figure.log"), "case", ["hold_us", "leave1", "leave2"])


def test_suffix_without_a_value_is_not_read():
    with pytest.raises(BenchError, match="printed no hold_us"):
        bench.figures("hold_us = 1.0 at=\n", "case", ["hold_us"])


def test_failed_measure_fails():
    with pytest.raises(BenchError, match="ngspice reported"):
        bench.figures(case("bench_failed_measure.log"), "case")


@pytest.mark.parametrize("line", [
    "Error: RHS invalid",
    " meas tran leave when v(y)=5 rise=1 failed!",
    "measure  leave  when(WHEN) : out of interval",
    "Warning from checkvalid: vector leave is not available or has zero length.",
    'doAnalyses: TRAN:  Timestep too small; time = 6.0031e-09, timestep = 1.25e-23: trouble with node "vvss#branch"',
    "tran simulation(s) aborted",
])
def test_each_failure_message_fails_alone(line):
    with pytest.raises(BenchError, match="ngspice reported"):
        bench.figures(f"hold_us = 1.0\n{line}\n", "case", ["hold_us"])


def test_garbled_value_fails():
    with pytest.raises(BenchError, match="hold_us = '1.7034.95e\\+01' is not a number"):
        bench.figures(case("bench_garbled.log"), "case", ["hold_us"])


def test_value_that_is_not_finite_fails():
    with pytest.raises(BenchError, match="hold_us is nan"):
        bench.figures(case("bench_nan.log"), "case", ["hold_us"])


def test_figure_printed_twice_with_two_values_fails():
    with pytest.raises(BenchError, match="printed twice"):
        bench.figures(case("bench_twice.log"), "case", ["hold_us"])


def test_figure_printed_twice_with_one_value_is_read():
    assert bench.figures("x = 2\nx = 2.0\n", "case", ["x"]) == {"x": 2.0}


# decks and headers

def write_config(folder, text):
    path = folder / "bench.toml"
    path.write_text(text)
    return path


def test_deck_of_a_bench_is_found(tmp_path):
    deck = tmp_path / "one.sp"
    deck.write_text("* one\n.end\n")
    config = write_config(tmp_path, f'[[bench]]\nname = "one"\ndeck = "{deck}"\n')
    assert bench.deck_path("one", config) == deck


def test_unknown_bench_fails(tmp_path):
    config = write_config(tmp_path, '[[bench]]\nname = "one"\ndeck = "one.sp"\n')
    with pytest.raises(BenchError, match="no \\[\\[bench\\]\\] two"):
        bench.deck_path("two", config)


def test_bench_without_a_deck_fails(tmp_path):
    config = write_config(tmp_path, '[[bench]]\nname = "one"\ncommand = "true"\n')
    with pytest.raises(BenchError, match="no \\[\\[bench\\]\\] one with a deck"):
        bench.deck_path("one", config)


def test_bench_named_twice_fails(tmp_path):
    config = write_config(tmp_path, '[[bench]]\nname = "one"\ndeck = "a.sp"\n[[bench]]\nname = "one"\ndeck = "b.sp"\n')
    with pytest.raises(BenchError, match="no \\[\\[bench\\]\\] one"):
        bench.deck_path("one", config)


def test_missing_deck_file_fails(tmp_path):
    config = write_config(tmp_path, f'[[bench]]\nname = "one"\ndeck = "{tmp_path}/none.sp"\n')
    with pytest.raises(BenchError, match="deck of bench one is missing"):
        bench.deck_path("one", config)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(BenchError, match="no configuration"):
        bench.deck_path("one", tmp_path / "none.toml")


def test_garbled_configuration_fails(tmp_path):
    config = write_config(tmp_path, "[[bench]\n")
    with pytest.raises(BenchError, match="cannot read the configuration \\("):
        bench.deck_path("one", config)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no extracted netlist"):
        bench.netlists(["bf33_inv_1"], tmp_path)


def test_every_missing_netlist_is_named(tmp_path):
    both = f"{tmp_path}/bf33_inv_1.spice, {tmp_path}/bf33_c2_1.spice (run"
    with pytest.raises(BenchError, match=re.escape(both)):
        bench.netlists(["bf33_inv_1", "bf33_c2_1"], tmp_path)


def test_header_takes_the_corner_and_keeps_the_title(tmp_path):
    deck = tmp_path / "one.sp"
    deck.write_text("* one bench\nxdut a y vdd vss bf33_inv_1\n.end\n")
    netlist = tmp_path / "bf33_inv_1.spice"
    text = bench.compose(deck, SLOW, [netlist]).splitlines()
    assert text[0] == "* one bench"
    assert text[1].endswith("cornerMOShv.lib mos_ss")
    assert text[2] == f".include {netlist.resolve()}"
    assert text[3:5] == [".temp 125", ".param vdd=3"]
    assert text[5] == "xdut a y vdd vss bf33_inv_1"


def test_deck_without_a_title_fails(tmp_path):
    deck = tmp_path / "one.sp"
    deck.write_text("xdut a y vdd vss bf33_inv_1\n.end\n")
    with pytest.raises(BenchError, match="title"):
        bench.compose(deck, SLOW, [])


def test_empty_deck_fails(tmp_path):
    deck = tmp_path / "one.sp"
    deck.write_text("")
    with pytest.raises(BenchError, match="title"):
        bench.compose(deck, SLOW, [])


# runs

def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    deck = tmp_path / "one.sp"
    deck.write_text("* one\n.end\n")
    config = write_config(tmp_path, f'[[bench]]\nname = "one"\ndeck = "{deck}"\n')

    # hide ngspice, so its start fails before any deck runs
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice cannot start"):
        bench.run("one", SLOW, tmp_path / "run", config=config, extracted=tmp_path)

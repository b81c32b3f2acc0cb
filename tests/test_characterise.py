"""Characteriser: netlists, decks, retries and the slowest side state."""

import json
import os
from pathlib import Path

import numpy as np
import pytest

from bide import characterise, liberty, logic, waveform
from bide.characterise import CharacteriseError, Point, PointResult

KIT_TYP = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

INVERTER = """\
* bf33_inv_1, extracted
.subckt bf33_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos w=2u l=0.45u
X1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
Cw0 A Y 2e-16
.ends bf33_inv_1
"""


def write_netlist(folder, text, cell="bf33_inv_1"):
    (folder / f"{cell}.spice").write_text(text)
    return folder


# extracted netlists

def test_good_netlist_is_read(tmp_path):
    path, ports = characterise.read_netlist("bf33_inv_1", write_netlist(tmp_path, INVERTER))
    assert ports == ("A", "Y", "VDD", "VSS")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characterise.read_netlist("bf33_inv_1", tmp_path)


@pytest.mark.parametrize("case, text", [
    ("no_ends", INVERTER.replace(".ends bf33_inv_1\n", "")),
    ("no_subckt", INVERTER.replace(".subckt bf33_inv_1 A Y VDD VSS\n", "")),
    ("other_cell", INVERTER.replace(".subckt bf33_inv_1", ".subckt bf33_buf_1")),
    ("missing_port", INVERTER.replace("A Y VDD VSS", "A Y VDD")),
    ("extra_port", INVERTER.replace("A Y VDD VSS", "A B Y VDD VSS")),
    ("garbage_line", INVERTER.replace("Cw0 A Y 2e-16", "this is not spice")),
    ("line_after_ends", INVERTER + "X2 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"),
    ("two_subckts", INVERTER.replace(".ends bf33_inv_1\n", ".subckt bf33_inv_1 A Y VDD VSS\n.ends\n")),
])
def test_garbled_netlist_fails(tmp_path, case, text):
    with pytest.raises(CharacteriseError):
        characterise.read_netlist("bf33_inv_1", write_netlist(tmp_path, text))


# corners

def test_corners_of_the_specification():
    found = {c.name: c for c in characterise.corners()}
    assert found["typ_3p3V_25C"].process == "tt" and found["typ_3p3V_25C"].vdd == 3.3
    assert found["slow_3p0V_125C"].process == "ss" and found["slow_3p0V_125C"].temp == 125


def test_missing_specification_fails(tmp_path):
    with pytest.raises(CharacteriseError):
        characterise.corners(tmp_path / "nothing.toml")


def test_garbled_specification_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]\nname = "typ"\n')
    with pytest.raises(CharacteriseError, match="cannot read the specification"):
        characterise.corners(path)


def test_corner_without_a_supply_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\ntemp = 25\nlib = ["x.lib"]\n')
    with pytest.raises(CharacteriseError, match="vdd"):
        characterise.corners(path)


def test_specification_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(CharacteriseError, match="no"):
        characterise.corners(path)


# window sizing

def test_inverter_drive_by_hand():
    # PMOS 2 um and NMOS 1 um at L = 0.45 um
    rise = characterise.drive_resistance("bf33_inv_1", "Y", True, "tt")
    fall = characterise.drive_resistance("bf33_inv_1", "Y", False, "tt")
    assert rise == pytest.approx(12.0e3 / 2)
    assert fall == pytest.approx(4.7e3 / 1)


def test_unknown_process_fails():
    with pytest.raises(CharacteriseError, match="nokit"):
        characterise.drive_resistance("bf33_inv_1", "Y", True, "nokit")


def test_window_holds_the_ramp_and_settling():
    slow, fast = Point(6, 6), Point(0, 0)
    window = characterise.first_window
    assert window("bf33_inv_1", "Y", slow, "ss") > slow.ramp + 8 * 6.7e3 * 0.3e-12
    assert window("bf33_inv_1", "Y", fast, "tt") < window("bf33_inv_1", "Y", slow, "tt")
    assert window("bf33_inv_1", "Y", fast, "tt") % 1e-12 == pytest.approx(0, abs=1e-18)


# inner nets

def test_inverter_has_no_inner_net():
    assert characterise.inner_delay("bf33_inv_1", "tt") == 0.0


def test_buffer_inner_net_by_hand():
    # X: PMOS 1 um against NMOS 0.5 um, own load 3 fF and 1 fF/um of 1.5 um, gates of 3 um by 0.45 um
    resistance = max(12.0e3 / 1.0, 4.7e3 / 0.5)
    load = 3e-15 + 1.5e-15 + 4.5e-15 * 3.0 * 0.45
    assert characterise.inner_delay("bf33_buf_1", "tt") == pytest.approx(resistance * load, rel=1e-6, abs=0)


def test_delay_element_waits_on_its_long_chain():
    # X falls through three NMOS of 0.3 um by 3.0 um; B drives the 0.5 um output NMOS
    chain = 3 * 4.7e3 * (3.0 / 0.45) / 0.3
    x_load = 3e-15 + 2.3e-15 + 4.5e-15 * (2.0 * 0.45 + 0.8 * 1.0)
    b_load = 3e-15 + 0.9e-15 + 4.5e-15 * 0.5 * 0.45
    hand = chain * x_load + max(12.0e3 / 0.6, 4.7e3 / 0.3) * b_load
    print(f"bf33_dly_1 inner delay {characterise.inner_delay('bf33_dly_1', 'tt') * 1e12:.1f} ps, hand {hand * 1e12:.1f} ps")
    assert characterise.inner_delay("bf33_dly_1", "tt") == pytest.approx(hand, rel=1e-6, abs=0)
    assert characterise.inner_delay("bf33_dly_1", "ss") > characterise.inner_delay("bf33_dly_1", "tt")


def test_window_holds_the_longer_of_inner_delay_and_settling():
    window = characterise.first_window
    # the slow node of bf33_dly_1 outlasts the output's settling at the smallest load, not at the largest
    for point, inner_longer in ((Point(0, 0), True), (Point(0, 6), False)):
        inner = characterise.inner_delay("bf33_dly_1", "tt")
        settle = 8 * characterise.time_constant("bf33_dly_1", "Y", point, "tt")
        print(f"load {point.load_f * 1e15:g} fF: inner {inner * 1e12:.0f} ps, settling {settle * 1e12:.0f} ps")
        assert (inner > settle) == inner_longer
        least = point.ramp + max(inner, settle) + characterise.EDGE_MARGIN_S
        assert least <= window("bf33_dly_1", "Y", point, "tt") < least + 1e-12


def test_inverter_window_is_its_settling_alone():
    point = Point(3, 2)
    settle = 8 * characterise.time_constant("bf33_inv_1", "Y", point, "tt")
    assert characterise.first_window("bf33_inv_1", "Y", point, "tt") == pytest.approx(
        point.ramp + settle + characterise.EDGE_MARGIN_S, abs=1e-12)


def fake_schematic(monkeypatch, devices):
    monkeypatch.setattr(characterise.schematic, "load",
                        lambda cell: characterise.schematic.Subckt(cell, ("A", "Y", "VDD", "VSS"), devices))


def test_strongest_path_is_the_least_resistance(monkeypatch):
    device = characterise.schematic.Device
    # X reaches VDD through 2 um and, in either order, through a weak 0.3 um keeper
    for order in (1, -1):
        devices = (device("XMS", "X", "A", "VDD", "VDD", "sg13_hv_pmos", 2000, 450),
                   device("XMW", "X", "Y", "VDD", "VDD", "sg13_hv_pmos", 300, 450))[::order]
        fake_schematic(monkeypatch, devices)
        assert characterise.drive_resistance("test_keeper", "X", True, "tt", strongest=True) == pytest.approx(6.0e3)
        assert characterise.drive_resistance("test_keeper", "X", True, "tt") == pytest.approx(40.0e3)


def test_inner_net_with_one_network_takes_it(monkeypatch):
    device = characterise.schematic.Device
    # X is pulled down only, through 1 um, and its only gate is 2 um by 0.45 um
    devices = (device("XMN", "X", "A", "VSS", "VSS", "sg13_hv_nmos", 1000, 450),
               device("XMP", "Y", "X", "VDD", "VDD", "sg13_hv_pmos", 2000, 450))
    fake_schematic(monkeypatch, devices)
    hand = 4.7e3 * (3e-15 + 1e-15 + 4.5e-15 * 2.0 * 0.45)
    assert characterise.inner_delay.__wrapped__("test_pulled_down", "tt") == pytest.approx(hand, rel=1e-6, abs=0)


def test_inner_net_takes_its_strongest_path(monkeypatch):
    device = characterise.schematic.Device
    # X rises through 2 um and through a 0.3 um keeper, and falls through 1 um
    devices = (device("XMS", "X", "A", "VDD", "VDD", "sg13_hv_pmos", 2000, 450),
               device("XMW", "X", "Y", "VDD", "VDD", "sg13_hv_pmos", 300, 450),
               device("XMN", "X", "A", "VSS", "VSS", "sg13_hv_nmos", 1000, 450),
               device("XMO", "Y", "X", "VSS", "VSS", "sg13_hv_nmos", 1000, 450))
    fake_schematic(monkeypatch, devices)
    load = 3e-15 + 3.3e-15 + 4.5e-15 * 1.0 * 0.45
    hand = max(12.0e3 / 2.0, 4.7e3 / 1.0) * load
    assert characterise.inner_delay.__wrapped__("test_keeper", "tt") == pytest.approx(hand, rel=1e-6, abs=0)


def test_inner_net_that_reaches_no_rail_fails(monkeypatch):
    device = characterise.schematic.Device
    # X drives the output but nothing drives X
    devices = (device("XMN", "Y", "X", "VSS", "VSS", "sg13_hv_nmos", 1000, 450),
               device("XMP", "Y", "X", "VDD", "VDD", "sg13_hv_pmos", 2000, 450))
    fake_schematic(monkeypatch, devices)
    with pytest.raises(CharacteriseError, match="inner net X has no path to either rail"):
        characterise.inner_delay.__wrapped__("test_undriven", "tt")


def test_inner_delay_of_an_unknown_process_fails():
    with pytest.raises(CharacteriseError, match="nokit"):
        characterise.inner_delay.__wrapped__("bf33_buf_1", "nokit")


def test_ramp_is_the_slew_over_sixty_percent():
    assert Point(2, 0).ramp == pytest.approx(0.174e-9 / 0.6, rel=1e-9, abs=0)


# retries

def figures(settled, delay=1e-10, slew=1e-10):
    return waveform.EdgeFigures(delay, slew, 1e-15, 1e-15, settled, 0.0)


def point_result(point, settled=True, rise_delay=1e-10, fall_delay=1e-10, rise_slew=1e-10, fall_slew=1e-10):
    rise_edge = waveform.Edge(0, 1e-11, 1e-9, False, True)
    fall_edge = waveform.Edge(1e-9, 1e-11, 2e-9, True, False)
    return PointResult(point, ((fall_edge, figures(settled, fall_delay, fall_slew)),
                               (rise_edge, figures(settled, rise_delay, rise_slew))))


def settling_after(doublings):
    """A simulator on which a point settles once its window has been doubled that many times."""
    calls = []

    def simulate(todo, attempt):
        calls.append([window for _, window in todo])
        return [point_result(point, settled=window >= 2 ** doublings) for point, window in todo]
    return simulate, calls


def test_point_settling_on_the_last_retry_passes():
    simulate, calls = settling_after(characterise.RETRIES)
    done = characterise.settle_points([(Point(0, 0), 1.0)], simulate)
    assert list(done) == [Point(0, 0)]
    assert calls == [[1.0], [2.0], [4.0], [8.0]]


def test_point_needing_one_retry_more_fails():
    simulate, calls = settling_after(characterise.RETRIES + 1)
    with pytest.raises(CharacteriseError, match="did not settle after 3 retries"):
        characterise.settle_points([(Point(0, 0), 1.0)], simulate, source="test.sp")
    assert len(calls) == characterise.RETRIES + 1


def test_only_unsettled_points_are_run_again():
    calls = []

    def simulate(todo, attempt):
        calls.append([point for point, _ in todo])
        return [point_result(point, settled=point == Point(0, 0) or attempt > 0) for point, _ in todo]
    done = characterise.settle_points([(Point(0, 0), 1.0), (Point(1, 1), 1.0)], simulate)
    assert sorted(done, key=lambda p: p.slew) == [Point(0, 0), Point(1, 1)]
    assert calls == [[Point(0, 0), Point(1, 1)], [Point(1, 1)]]


def test_simulator_that_drops_points_fails():
    with pytest.raises(CharacteriseError, match="1 results for 2 points"):
        characterise.settle_points([(Point(0, 0), 1.0), (Point(1, 1), 1.0)],
                                   lambda todo, attempt: [point_result(Point(0, 0))])


# slowest side state

@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_is_picked_in_either_order(order):
    point = Point(0, 0)
    slow = {point: figures(True, delay=3e-10, slew=7e-10)}
    quick = {point: figures(True, delay=2e-10, slew=5e-10)}
    options = [slow, quick] if order else [quick, slow]
    picked = characterise.slowest(options)[point]
    assert picked.delay == 3e-10
    # the slew comes from the same state as the delay
    assert picked.slew == 7e-10


def test_slowest_is_taken_point_by_point():
    first, second = Point(0, 0), Point(6, 6)
    state_a = {first: figures(True, delay=3e-10), second: figures(True, delay=1e-10)}
    state_b = {first: figures(True, delay=2e-10), second: figures(True, delay=5e-10)}
    picked = characterise.slowest([state_a, state_b])
    assert picked[first].delay == 3e-10 and picked[second].delay == 5e-10


def test_side_states_with_different_points_fail():
    options = [{Point(0, 0): figures(True)}, {Point(1, 0): figures(True)}]
    with pytest.raises(CharacteriseError, match="different points"):
        characterise.slowest(options)


def test_no_side_state_fails():
    with pytest.raises(CharacteriseError, match="no side state"):
        characterise.slowest([])


@pytest.mark.parametrize("order", [0, 1])
def test_fnand2_table_takes_the_slower_side_state_in_either_order(monkeypatch, order):
    # two made-up side states of the A enable edge, one slower at every point
    runs, _ = characterise.plan_runs("bf33_fnand2_1")
    edge = next(t for r in runs for t in r.measured if t.name == "Af_Y_enable_B1_C0")
    other = logic.Toggle(edge.cell, edge.related, edge.rising, edge.output, edge.kind, edge.output_rising,
                         logic.CellState((("A", 1), ("B", 1), ("C", 1)), (), (("Y", 0),), frozenset({"Y"})))
    delays = {edge: 4e-10, other: 1e-10} if order else {edge: 1e-10, other: 4e-10}
    grid = characterise.grid()
    results = [characterise.RunResult(t.name, (t,), {p: PointResult(p, ((waveform.Edge(0, 1e-11, 1e-9, False, True),
               waveform.EdgeFigures(delays[t], 2e-10, 1e-15, 1e-15, True, 0)),)) for p in grid})
               for t in (edge, other)]
    timing = characterise.timing_groups(characterise._edge_map(results))
    (group,) = timing.values()
    picked = characterise.slowest([characterise._edge_map(results)[t] for t in group])
    assert {f.delay for f in picked.values()} == {4e-10}


def test_table_with_a_missing_point_fails():
    picked = {point: figures(True) for point in characterise.grid()[:-1]}
    with pytest.raises(CharacteriseError, match="misses points"):
        characterise.table(picked, "delay", 1e9)


# ngspice output

def test_wrdata_file_is_read(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text(" time v(a) v(y)\n 0 0 3.3\n 1e-12 0.1 3.2\n")
    columns = characterise.read_points(path, 2)
    assert columns.shape == (3, 2)
    assert columns[2][1] == 3.2


@pytest.mark.parametrize("case, text", [
    ("empty", ""),
    ("no_header", " 0 0 3.3\n 1e-12 0.1 3.2\n"),
    ("too_few_probes", " time v(a)\n 0 0\n 1e-12 0.1\n"),
    ("word", " time v(a) v(y)\n 0 0 3.3\n 1e-12 oops 3.2\n"),
    ("ragged", " time v(a) v(y)\n 0 0 3.3\n 1e-12 0.1\n"),
    ("one_row", " time v(a) v(y)\n 0 0 3.3\n"),
])
def test_garbled_wrdata_fails(tmp_path, case, text):
    path = tmp_path / "point0.txt"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match="point0.txt"):
        characterise.read_points(path, 2)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no waveform"):
        characterise.read_points(tmp_path / "point0.txt", 2)


def test_printed_values_are_read():
    text = "supply0 = 1.5e-12\nnoise\ntotal0 = -2e-12\n"
    assert characterise.read_printed(text, ["supply0", "total0"], "x.sp") == {"supply0": 1.5e-12, "total0": -2e-12}


def test_missing_printed_value_fails():
    with pytest.raises(CharacteriseError, match="x.sp: ngspice printed no total0"):
        characterise.read_printed("supply0 = 1e-12\ntotal0 = nan\n", ["supply0", "total0"], "x.sp")


def test_deck_that_ngspice_cannot_run_fails(tmp_path):
    deck = "* broken deck\nvdd vdd 0 3.3\nxdut a y vdd 0 nokit_cell\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(CharacteriseError, match="broken.sp"):
        characterise.run_deck(deck, tmp_path, "broken")


def test_deck_that_exits_non_zero_without_a_message_fails(tmp_path):
    deck = "* exit code\nvdd vdd 0 3.3\nr1 vdd 0 1k\n.control\nop\nquit 3\n.endc\n.end\n"
    with pytest.raises(CharacteriseError, match="exit.sp: ngspice exited with 3"):
        characterise.run_deck(deck, tmp_path, "exit")


def test_deck_that_reports_an_error_but_exits_zero_fails(tmp_path):
    deck = "* quiet error\nvdd vdd 0 3.3\nr1 vdd 0 1k\n.control\nop\necho Error: made up\nquit\n.endc\n.end\n"
    with pytest.raises(CharacteriseError, match="quiet.sp: ngspice reported"):
        characterise.run_deck(deck, tmp_path, "quiet")


def test_deck_whose_alter_is_refused_fails(tmp_path):
    corners = " ".join(f"{k}e-12 0" for k in range(500))
    deck = f"* long pwl\nv1 a 0 pwl(0 0 1 0)\nr1 a 0 1k\n.control\nalter @v1[pwl] = [ {corners} ]\nop\nquit\n.endc\n.end\n"
    with pytest.raises(CharacteriseError, match="long.sp: ngspice reported 'alter: too many args.'"):
        characterise.run_deck(deck, tmp_path, "long")


def test_clean_deck_runs_and_counts_its_time(tmp_path):
    deck = "* clean\nvdd vdd 0 3.3\nr1 vdd 0 1k\n.control\nop\nprint i(vdd)\nquit\n.endc\n.end\n"
    log, cpu = characterise.run_deck(deck, tmp_path, "clean")
    assert "i(vdd)" in log
    assert cpu >= 0


# decks

def inverter_run():
    (run,), disables = characterise.plan_runs("bf33_inv_1")
    assert disables == []
    return run


def test_inverter_edges_fall_then_rise():
    (first, second) = [edge for _, edge in characterise.edges(inverter_run(), Point(0, 0), 1, "tt")]
    assert (first.input_rising, first.output_rising) == (True, False)
    assert (second.input_rising, second.output_rising) == (False, True)
    assert second.start == first.stop


def test_run_deck_holds_the_ramp_and_the_load(tmp_path):
    corner = characterise.corners()[0]
    netlist, ports = characterise.read_netlist("bf33_inv_1", write_netlist(tmp_path, INVERTER))
    deck = characterise.sequence_deck(inverter_run(), corner, netlist, ports, [(Point(2, 1), 1)])
    print(deck)
    assert deck.startswith("* bf33_inv_1 Ar_Y at typ_3p3V_25C\n")
    assert "xdut a y vdd vss bf33_inv_1" in deck
    assert "alter cload = 2.34e-14" in deck
    # 0.174 ns from 20% to 80% is a ramp of 0.29 ns, cut into twentieths by collinear corners
    assert "alter @vpin_a[pwl] = [ 0 0 2e-11 0 3.45e-11 0.165 4.9e-11 0.33 " in deck
    assert " 2.955e-10 3.135 3.1e-10 3.3 " in deck
    assert "tran " in deck and "wrdata point0.txt v(y) i(vvdd) v(a) i(vpin_a)" in deck
    # the transient runs to the end of the second edge, not the first
    (_, first), (_, second) = characterise.edges(inverter_run(), Point(2, 1), 1, "tt")
    (tran,) = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert tran.split()[2] == f"{second.stop:.12g}" and second.stop > first.stop


def test_measured_ramp_alone_holds_the_time_step():
    run = next(r for r in characterise.plan_runs("bf33_c2_1")[0] if r.name == "Af_Y_B0")
    timed = characterise.edges(run, Point(0, 6), 1, "tt")
    measured = characterise.pin_pwl("A", timed, 1, 3.3)
    print(measured)
    # a start level, then twenty-one corners from the ramp's start to its end, two numbers each
    assert len(measured.split()) - 2 == 2 + 2 * (characterise.STEPS_PER_RAMP + 1)


def test_time_step_follows_the_output_not_the_ramp():
    # a fast ramp into the largest load would otherwise hold a twentieth of 31 ps over the whole run
    point = Point(0, 6)
    step = characterise.max_step("bf33_inv_1", "Y", point, "tt")
    assert step == characterise.time_constant("bf33_inv_1", "Y", point, "tt") / characterise.STEPS_PER_RAMP
    assert step > 10 * point.ramp / characterise.STEPS_PER_RAMP


# F-NAND2 and C-element runs

def test_fnand2_runs_and_disable_edges():
    runs, disables = characterise.plan_runs("bf33_fnand2_1")
    measured = sorted(edge.name for run in runs for edge in run.measured)
    print(measured, [edge.name for edge in disables])
    assert measured == ["Af_Y_B1_C1", "Af_Y_enable_B1_C0", "Ar_Y_B1_C1", "Bf_Y_A1_C1", "Bf_Y_enable_A1_C0",
                        "Br_Y_A1_C1", "Cr_Y_enable_A1_B1"]
    assert sorted(edge.name for edge in disables) == ["Ar_Y_disable_B1_C0", "Br_Y_disable_A1_C0",
                                                      "Cf_Y_disable_A1_B1"]


def test_enable_run_starts_at_its_state_with_the_output_at_the_other_rail(tmp_path):
    runs, _ = characterise.plan_runs("bf33_fnand2_1")
    run = next(r for r in runs if r.name == "Cr_Y_enable_A1_B1")
    assert dict(run.start) == {"A": 1, "B": 1, "C": 0} and run.held == (("Y", 1),)
    assert [(step.pin, step.rising) for step in run.steps] == [("C", True)]
    corner = characterise.corners()[1]
    netlist = write_netlist(tmp_path, "* x\n.subckt bf33_fnand2_1 A B C Y VDD VSS\n.ends\n", "bf33_fnand2_1")
    deck = characterise.sequence_deck(run, corner, tmp_path / "bf33_fnand2_1.spice", ("A", "B", "C", "Y", "VDD", "VSS"),
                                      [(Point(0, 0), 1)])
    print(deck)
    assert ".ic v(y)=3" in deck
    assert "vpin_a a 0 3\n" in deck and "vpin_b b 0 3\n" in deck


def test_c_element_runs_start_at_their_state():
    runs, disables = characterise.plan_runs("bf33_c2_1")
    assert disables == []
    found = {run.name: run for run in runs}
    steps = {name: [(s.pin, s.rising) for s in run.steps] for name, run in found.items()}
    print(steps)
    assert steps["Af_Y_B0"] == [("A", False)]
    assert steps["Ar_Y_B1"] == [("A", True)]
    assert dict(found["Af_Y_B0"].start) == {"A": 1, "B": 0} and found["Af_Y_B0"].steered == (("Y", 1),)
    assert dict(found["Ar_Y_B1"].start) == {"A": 0, "B": 1} and found["Ar_Y_B1"].steered == (("Y", 0),)


def test_mutex_run_steers_its_latch_into_the_start_state(tmp_path):
    run = next(r for r in characterise.plan_runs("bf33_mutex2_1")[0] if r.name == "R1f_G1_R21")
    assert dict(run.start) == {"R1": 1, "R2": 1}
    assert run.steered == (("G1", 1), ("G2", 0), ("xdut.o1", 0), ("xdut.o2", 1))
    corner = characterise.corners()[0]
    deck = characterise.sequence_deck(run, corner, tmp_path / "x.spice", ("R1", "R2", "G1", "G2", "VDD", "VSS"),
                                      [(Point(0, 0), 1)])
    print(deck)
    for line in (".nodeset v(g1)=3.3", ".nodeset v(g2)=0", ".nodeset v(xdut.o1)=0", ".nodeset v(xdut.o2)=3.3"):
        assert line + "\n" in deck


def test_gate_run_has_no_nodeset(tmp_path):
    run = inverter_run()
    assert run.steered == () and run.held == ()
    deck = characterise.sequence_deck(run, characterise.corners()[0], tmp_path / "x.spice", ("A", "Y", "VDD", "VSS"),
                                      [(Point(0, 0), 1)])
    assert ".nodeset" not in deck and ".ic" not in deck


def test_disable_deck_holds_the_output_near_its_rail(tmp_path):
    _, disables = characterise.plan_runs("bf33_fnand2_1")
    edge = next(e for e in disables if e.related == "C")
    corner = characterise.corners()[0]
    deck = characterise.disable_deck(edge, corner, tmp_path / "x.spice", ("A", "B", "C", "Y", "VDD", "VSS"),
                                     [(Point(2, 0), 1)])
    print(deck)
    # C falls with A and B high, and Y was driven low
    assert "vforce y 0 0.33\n" in deck
    assert "alter @vpin_c[pwl] = [ 0 3.3 2e-11 3.3 3.1e-10 0 ]" in deck
    assert "wrdata point0.txt v(c) i(vforce) i(vpin_c) i(vvdd)" in deck


def test_output_that_never_floats_has_no_capacitance_deck():
    with pytest.raises(CharacteriseError, match="never floats"):
        characterise.floating_state("bf33_inv_1", "Y")


def test_leakage_deck_visits_every_state(tmp_path):
    corner = characterise.corners()[1]
    netlist, ports = characterise.read_netlist("bf33_inv_1", write_netlist(tmp_path, INVERTER))
    deck = characterise.leakage_deck("bf33_inv_1", corner, netlist, ports)
    assert "alter vpin_a = 0" in deck and "alter vpin_a = 3" in deck
    assert deck.count("\nop\n") == 2
    assert "mos_ss" in deck and ".temp 125" in deck


@pytest.mark.parametrize("case, text", [
    ("ends_first", "* header\n.ends\n" + INVERTER),
    ("ends_twice", INVERTER.replace(".ends bf33_inv_1\n", ".ends bf33_inv_1\n.ends\n")),
    ("device_without_nodes", INVERTER.replace("Cw0 A Y 2e-16", "Cw0")),
])
def test_misplaced_or_short_lines_fail(tmp_path, case, text):
    with pytest.raises(CharacteriseError):
        characterise.read_netlist("bf33_inv_1", write_netlist(tmp_path, text))


def test_continuation_lines_are_read(tmp_path):
    text = INVERTER.replace("X1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u", "X1 Y A VSS VSS sg13_hv_nmos\n+ w=1u l=0.45u")
    assert characterise.read_netlist("bf33_inv_1", write_netlist(tmp_path, text))[1] == ("A", "Y", "VDD", "VSS")


# figures of a cell with two side states

def fake_results(cell, figures_of):
    """RunResults of every run of a cell, each edge's figures from figures_of(toggle, point)."""
    runs, _ = characterise.plan_runs(cell)
    found = []
    for run in runs:
        points = {}
        for point in characterise.grid():
            timed = [edge for step, edge in characterise.edges(run, point, 1, "tt") if step.toggle]
            points[point] = PointResult(point, tuple((edge, figures_of(toggle, point))
                                                     for edge, toggle in zip(timed, run.measured)))
        found.append(characterise.RunResult(run.name, tuple(run.measured), points))
    return found


def test_cell_figures_of_a_two_input_cell(monkeypatch):
    cells = dict(logic.CELLS)
    cells["test_xor2"] = logic.CellLogic(inputs=("A", "B"), outputs={"Y": "A ^ B"})
    monkeypatch.setattr(logic, "CELLS", cells)
    monkeypatch.setattr(characterise, "output_drive", lambda cell, output, process: (5e3, 3e-15))
    monkeypatch.setattr(characterise, "inner_delay", lambda cell, process: 0.0)
    delays = {("A", True, (("B", 0),)): 2e-10, ("A", False, (("B", 0),)): 3e-10,
              ("A", True, (("B", 1),)): 1e-10, ("A", False, (("B", 1),)): 4e-10,
              ("B", True, (("A", 0),)): 1.5e-10, ("B", False, (("A", 0),)): 2.5e-10,
              ("B", True, (("A", 1),)): 0.5e-10, ("B", False, (("A", 1),)): 1e-10}

    def figures_of(toggle, point):
        return waveform.EdgeFigures(delays[(toggle.related, toggle.rising, toggle.side)], 1e-10, 1e-15, 1e-15, True, 0)

    leakage = [{"state": s, "total_w": 1e-12 * (k + 1)} for k, s in enumerate(logic.states(("A", "B")))]
    found = characterise.cell_figures("test_xor2", fake_results("test_xor2", figures_of), leakage, 3.3)

    assert [s["when"] for s in found["leakage"]] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert found["leakage"][3]["value"] == pytest.approx(4.0)
    timing = {t["related"]: t for t in found["timing"]}
    assert timing["A"]["sense"] == "non_unate"
    # A rising with B low and A falling with B high both raise Y
    assert timing["A"]["cell_rise"][0][0] == pytest.approx(0.4)
    assert timing["A"]["cell_fall"][0][0] == pytest.approx(0.3)
    assert timing["B"]["cell_rise"][0][0] == pytest.approx(0.15)
    assert timing["B"]["cell_fall"][0][0] == pytest.approx(0.25)
    assert sorted(p["when"] for p in found["power"] if p["related"] == "A") == ["!B", "B"]
    assert found["pins"]["A"]["rise_capacitance"] == pytest.approx(1e-15 / 3.3 * 1e12)


def test_fnand2_figures_hold_each_kind_apart():
    def figures_of(toggle, point):
        delay = {"combinational": 1e-10, "three_state_enable": 2e-10}[toggle.kind]
        return waveform.EdgeFigures(delay, 1e-10, 1e-15, 1e-15, True, 0)

    disabled = fnand2_disables()
    leakage = [{"state": s, "total_w": 1e-12} for s in logic.states(("A", "B", "C"))]
    capacitance = {"Y": {"rise_capacitance": 0.002, "fall_capacitance": 0.002}}
    found = characterise.cell_figures("bf33_fnand2_1", fake_results("bf33_fnand2_1", figures_of), leakage, 3.3,
                                      disabled, capacitance)
    timing = {(t["related"], t["kind"]): t for t in found["timing"]}
    assert sorted(timing) == sorted((pin, kind) for pin in "AB" for kind in characterise_kinds()) + \
        [("C", "three_state_disable"), ("C", "three_state_enable")]
    assert set(timing[("C", "three_state_enable")]) >= {"cell_fall", "fall_transition"}
    assert "cell_rise" not in timing[("C", "three_state_enable")]
    assert timing[("A", "three_state_enable")]["cell_rise"][0][0] == pytest.approx(0.2)
    # a disable delay holds for every load, and its transition repeats it
    disable = timing[("C", "three_state_disable")]
    assert disable["cell_rise"][6] == [pytest.approx(0.21)] * len(characterise.LOADS_PF)
    assert disable["rise_transition"] == disable["cell_rise"]
    assert found["pins"]["Y"] == capacitance["Y"]
    # C rises in its enable run and falls in its disable deck
    assert found["pins"]["C"]["fall_capacitance"] == pytest.approx(2e-15 / 3.3 * 1e12)


def fnand2_disables():
    _, disables = characterise.plan_runs("bf33_fnand2_1")
    disabled = []
    for edge in disables:
        points = {Point(slew, 0): PointResult(Point(slew, 0), ((characterise.disable_edge(edge, Point(slew, 0), 1),
                  waveform.EdgeFigures(3e-11 * (slew + 1), 3e-11 * (slew + 1), float("nan"), 2e-15, True, 0)),))
                  for slew in range(len(characterise.SLEWS_NS))}
        disabled.append(characterise.RunResult(edge.name, (edge,), points))
    return disabled


def characterise_kinds():
    return ("combinational", "three_state_disable", "three_state_enable")


def test_three_state_output_without_its_capacitance_fails():
    leakage = [{"state": s, "total_w": 1e-12} for s in logic.states(("A", "B", "C"))]
    ones = fake_results("bf33_fnand2_1", lambda t, p: waveform.EdgeFigures(1e-10, 1e-10, 0, 1e-15, True, 0))
    with pytest.raises(CharacteriseError, match="three-state output Y has no capacitance"):
        characterise.cell_figures("bf33_fnand2_1", ones, leakage, 3.3, fnand2_disables(), {})


def test_c_element_energy_pairs_edges_of_different_side_states():
    def figures_of(toggle, point):
        return waveform.EdgeFigures(1e-10, 1e-10, 4e-14 if toggle.output_rising else 2e-14, 1e-15, True, 0)

    leakage = [{"state": {"A": 0, "B": 0}, "held": {"Y": 0}, "total_w": 1e-12},
               {"state": {"A": 0, "B": 1}, "held": {"Y": 1}, "total_w": 3e-12}]
    found = characterise.cell_figures("bf33_c2_1", fake_results("bf33_c2_1", figures_of), leakage, 3.3)
    assert [s["when"] for s in found["leakage"]] == ["!A&!B&!Y", "!A&B&Y"]
    power = {p["related"]: p for p in found["power"]}
    assert power["A"]["when"] == "" and power["A"]["rise_power"][0][0] == pytest.approx(0.04)
    assert power["A"]["fall_power"][0][0] == pytest.approx(0.02)


def test_leakage_of_held_states_is_averaged_by_input_state():
    states = [{"state": {"A": 0, "B": 1}, "supply_w": 1e-12}, {"state": {"A": 0, "B": 1}, "supply_w": 3e-12},
              {"state": {"A": 1, "B": 1}, "supply_w": 5e-12}]
    assert characterise.leakage_by_inputs(states) == {"!A&B": pytest.approx(2e-12, rel=1e-6, abs=0),
                                                   "A&B": pytest.approx(5e-12, rel=1e-6, abs=0)}


def test_c_element_leakage_holds_each_reachable_level():
    found = characterise.held_states("bf33_c2_1")
    print(found)
    assert len(found) == 6
    assert [dict(i) for i, o in found if dict(o) == {"Y": 1}] == [{"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


def test_held_leakage_deck_steers_the_operating_point(tmp_path):
    corner = characterise.corners()[0]
    inputs, outputs = characterise.held_states("bf33_c2_1")[2]
    deck = characterise.leakage_deck("bf33_c2_1", corner, tmp_path / "x.spice", ("A", "B", "Y", "VDD", "VSS"),
                                     (inputs, outputs))
    print(deck)
    assert ".nodeset v(y)=3.3" in deck and deck.count("\nop\n") == 1


def test_held_leakage_deck_steers_the_latch_inside_a_mutex(tmp_path):
    corner = characterise.corners()[0]
    held = [key for key in characterise.held_states("bf33_mutex2_1") if dict(key[1]) == {"G1": 0, "G2": 1}]
    both = [key for key in held if dict(key[0]) == {"R1": 1, "R2": 1}]
    deck = characterise.leakage_deck("bf33_mutex2_1", corner, tmp_path / "x.spice",
                                     ("R1", "R2", "G1", "G2", "VDD", "VSS"), both[0])
    print(deck)
    for line in (".nodeset v(g1)=0", ".nodeset v(g2)=3.3", ".nodeset v(xdut.o1)=3.3", ".nodeset v(xdut.o2)=0"):
        assert line in deck


def test_racing_cell_groups_its_edges_by_side_state():
    edges = [e for e in logic.toggles("bf33_mutex2_1") if e.related == "R1" and e.output == "G1"]
    together = characteriser_groups(edges, False)
    apart = characteriser_groups(edges, True)
    assert list(together) == [("R1", "G1", "combinational", None)]
    assert sorted(key[3] for key in apart) == [(("R2", 0),), (("R2", 1),)]
    assert sorted(len(group) for group in apart.values()) == [1, 2]


def characteriser_groups(edges, by_side):
    return characterise.timing_groups({edge: {} for edge in edges}, by_side)


def test_grid_is_the_kits():
    kit = liberty.read(KIT_TYP)
    group = liberty.timing(liberty.pin(liberty.cell(kit, "sg13g2_inv_1"), "Y"), "A")[0]
    table = liberty.table(group, "cell_rise")
    assert tuple(table.index_1) == characterise.SLEWS_NS
    assert tuple(table.index_2) == characterise.LOADS_PF


def test_pull_network_without_a_path_fails(monkeypatch):
    device = characterise.schematic.Device
    # the PMOS from Y ends on an inner node that never reaches VDD
    devices = (device("XMP", "Y", "A", "n1", "VDD", "sg13_hv_pmos", 2000, 450),
               device("XMQ", "n2", "A", "VDD", "VDD", "sg13_hv_pmos", 2000, 450),
               device("XMN", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", 1000, 450))
    monkeypatch.setattr(characterise.schematic, "load",
                        lambda cell: characterise.schematic.Subckt(cell, ("A", "Y", "VDD", "VSS"), devices))
    with pytest.raises(CharacteriseError, match="no p path from Y to VDD"):
        characterise.drive_resistance("bf33_inv_1", "Y", True, "tt")


def charged(point, rise_charge, fall_charge):
    """A point whose input edges move the given charges."""
    rise_input = waveform.Edge(0, 1e-11, 1e-9, True, False)
    fall_input = waveform.Edge(1e-9, 1e-11, 2e-9, False, True)
    return PointResult(point, ((rise_input, waveform.EdgeFigures(1e-10, 1e-10, 0.0, rise_charge, True, 0.0)),
                               (fall_input, waveform.EdgeFigures(1e-10, 1e-10, 0.0, fall_charge, True, 0.0))))


def inverter_result(make_point, kept=(True, False)):
    run = inverter_run()
    toggles = tuple(t for t in run.measured if t.rising in kept)
    points = {}
    for point in characterise.grid():
        whole = make_point(point)
        points[point] = PointResult(point, tuple(e for e in whole.edges if e[0].input_rising in kept))
    return characterise.RunResult(run.name, toggles, points)


LEAKAGE = [{"state": {"A": 0}, "total_w": 1e-12}, {"state": {"A": 1}, "total_w": 2e-12}]


def test_rise_and_fall_capacitance_come_from_their_own_edges():
    result = inverter_result(lambda p: charged(p, 6.6e-15, 3.3e-15))
    pins = characterise.cell_figures("bf33_inv_1", [result], LEAKAGE, 3.3)["pins"]
    print(pins)
    assert pins["A"]["rise_capacitance"] == pytest.approx(0.002)
    assert pins["A"]["fall_capacitance"] == pytest.approx(0.001)


@pytest.mark.parametrize("kept", [True, False])
def test_pin_without_an_edge_in_one_direction_fails(kept):
    result = inverter_result(lambda p: charged(p, 1e-15, 1e-15), kept=(kept,))
    with pytest.raises(CharacteriseError, match="pin A has no edge to take its capacitance from"):
        characterise.cell_figures("bf33_inv_1", [result], LEAKAGE, 3.3)


def test_run_counts_its_decks_and_time(monkeypatch, tmp_path):
    decks = []

    # every point settles on the first retry
    def run_deck(text, folder, name):
        decks.append(name)
        return "", 0.5

    def measure(*arguments):
        return waveform.EdgeFigures(1e-10, 1e-10, 0.0, 0.0, len(decks) > 1, 0.0)

    # Y starts high, as the inverter's run starts with A low, and each point stops at 2 ns in 3 time points
    monkeypatch.setattr(characterise, "run_deck", run_deck)
    monkeypatch.setattr(characterise, "read_points",
                        lambda path, columns: [[0.0, 1e-9, 2e-9], [3.3, 3.3, 3.3]] + [[0.0, 0.0, 0.0]] * 3)
    monkeypatch.setattr(waveform, "measure", measure)
    corner = characterise.corners()[0]
    outcome = characterise.characterise_run(inverter_run(), corner, "x.spice", ("A", "Y", "VDD", "VSS"), tmp_path,
                                            {"!A": 0.0, "A": 0.0})
    print(decks, outcome.retried, outcome.simulated_s, outcome.time_points)
    assert decks == ["Ar_Y", "Ar_Y_retry1"]
    assert outcome.decks == 2 and outcome.cpu_seconds == 1.0
    assert len(outcome.points) == len(characterise.grid())
    points = len(characterise.grid())
    assert outcome.retried == points
    assert outcome.time_points == 2 * points * 3
    assert outcome.simulated_s == pytest.approx(2 * points * 2e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, level, passes", [
    ("Af_Y_B0", 3.3 * 0.9 + 0.01, True), ("Af_Y_B0", 3.3 * 0.9 - 0.01, False),
    ("Ar_Y_B1", 3.3 * 0.1 - 0.01, True), ("Ar_Y_B1", 3.3 * 0.1 + 0.01, False)])
def test_run_that_starts_in_the_other_state_fails(monkeypatch, tmp_path, name, level, passes):
    decks = []

    def run_deck(text, folder, deck_name):
        decks.append(deck_name)
        return "", 0.5

    # the output sits at the given level until the edge, then reaches its rail
    def read_points(path, columns):
        final = 0.0 if name == "Af_Y_B0" else 3.3
        return [[0.0, 1e-11, 1e-6], [level, level, final]] + [[0.0, 0.0, 0.0]] * 3

    monkeypatch.setattr(characterise, "run_deck", run_deck)
    monkeypatch.setattr(characterise, "read_points", read_points)
    monkeypatch.setattr(waveform, "measure", lambda *a: waveform.EdgeFigures(1e-10, 1e-10, 0.0, 0.0, True, 0.0))
    run = next(r for r in characterise.plan_runs("bf33_c2_1")[0] if r.name == name)
    corner = characterise.corners()[0]
    arguments = (run, corner, "x.spice", ("A", "B", "Y", "VDD", "VSS"), tmp_path, {"!A&B": 0.0, "A&!B": 0.0,
                                                                                    "A&B": 0.0, "!A&!B": 0.0})
    if passes:
        characterise.characterise_run(*arguments)
    else:
        with pytest.raises(CharacteriseError, match=f"point 0: Y settled at .* not at the {1 - int(name == 'Ar_Y_B1')}"):
            characterise.characterise_run(*arguments)
    assert decks == [name]


def test_whole_run_writes_one_file_for_each_corner(monkeypatch, tmp_path, capsys):
    states = [{"state": {"A": 0}, "supply_w": 1e-12, "total_w": 1e-12},
              {"state": {"A": 1}, "supply_w": 2e-12, "total_w": 2e-12}]

    def characterise_run(run, corner, netlist, ports, folder, leakage):
        result = inverter_result(lambda p: point_result(p))
        result.retried, result.simulated_s, result.time_points = 3, 2.5e-9, 1234
        return result

    monkeypatch.setattr(characterise, "read_netlist", lambda cell, folder: ("x.spice", ("A", "Y", "VDD", "VSS")))
    monkeypatch.setattr(characterise, "characterise_leakage", lambda *arguments: (states, 1.0))
    monkeypatch.setattr(characterise, "characterise_run", characterise_run)
    corners = characterise.corners()
    characterise.characterise(["bf33_inv_1"], corners, "unused", tmp_path, 2)
    for corner in corners:
        text = (tmp_path / f"{corner.name}.json").read_text()
        assert text.endswith("}\n")
        entry = json.loads(text)["cells"]["bf33_inv_1"]
        assert entry["decks"] == 1 and entry["cpu_seconds"] == 1.0
        assert entry["retried_points"] == 3 and entry["time_points"] == 1234
        assert entry["simulated_ns"] == pytest.approx(2.5, rel=1e-9, abs=0)
    printed = capsys.readouterr().out
    print(printed)
    assert printed.count("bf33_inv_1: 1 runs, 0 disable edges, 1 decks, 3 retried points, "
                         "2 ns simulated in 1234 time points, 0.02 core-minutes") == len(corners)


# leakage of held states

@pytest.mark.parametrize("level, passes", [(3.3 * 0.9 + 0.01, True), (3.3 * 0.9 - 0.01, False)])
def test_held_state_that_the_operating_point_lost_fails(monkeypatch, tmp_path, level, passes):
    def run_deck(text, folder, name):
        held = ".nodeset v(y)=3.3" in text
        return f"supply0 = 1e-12\ntotal0 = 2e-12\nlevel_y = {level if held else 0.0}\n", 0.1

    monkeypatch.setattr(characterise, "run_deck", run_deck)
    corner = characterise.corners()[0]
    arguments = ("bf33_c2_1", corner, "x.spice", ("A", "B", "Y", "VDD", "VSS"), tmp_path)
    if passes:
        found, _ = characterise.characterise_leakage(*arguments)
        assert len(found) == 6
    else:
        with pytest.raises(CharacteriseError, match="not at the 1 it must hold"):
            characterise.characterise_leakage(*arguments)


def test_held_state_low_at_its_tolerance_passes(monkeypatch, tmp_path):
    def run_deck(text, folder, name):
        return f"supply0 = 1e-12\ntotal0 = 2e-12\nlevel_y = {0.33 if 'v(y)=0' in text else 3.3}\n", 0.1

    monkeypatch.setattr(characterise, "run_deck", run_deck)
    found, _ = characterise.characterise_leakage("bf33_c2_1", characterise.corners()[0], "x.spice",
                                                 ("A", "B", "Y", "VDD", "VSS"), tmp_path)
    assert len(found) == 6


def test_held_state_low_just_past_its_rail_fails(monkeypatch, tmp_path):
    def run_deck(text, folder, name):
        return f"supply0 = 1e-12\ntotal0 = 2e-12\nlevel_y = {0.33 + 0.01 if 'v(y)=0' in text else 3.3}\n", 0.1

    monkeypatch.setattr(characterise, "run_deck", run_deck)
    with pytest.raises(CharacteriseError, match="not at the 0 it must hold"):
        characterise.characterise_leakage("bf33_c2_1", characterise.corners()[0], "x.spice",
                                          ("A", "B", "Y", "VDD", "VSS"), tmp_path)


def test_held_state_without_its_level_printed_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "run_deck", lambda text, folder, name: ("supply0 = 1\ntotal0 = 1\n", 0.1))
    with pytest.raises(CharacteriseError, match="printed no level_y"):
        characterise.characterise_leakage("bf33_c2_1", characterise.corners()[0], "x.spice",
                                          ("A", "B", "Y", "VDD", "VSS"), tmp_path)


def test_output_driven_high_is_held_a_tenth_below_vdd():
    _, disables = characterise.plan_runs("bf33_fnand2_1")
    edge = next(e for e in disables if e.related == "A")
    assert characterise.force_level(edge, 3.0) == pytest.approx(2.7)


def test_disable_window_holds_the_ramp_and_at_least_its_least_wait():
    fast, slow = Point(0, 0), Point(6, 0)
    assert characterise.disable_window(fast, 1) >= fast.ramp + characterise.DISABLE_MIN_WINDOW_S
    assert characterise.disable_window(slow, 1) >= 2 * slow.ramp
    assert characterise.disable_window(slow, 2) >= 2 * characterise.disable_window(slow, 1) - 1e-12


@pytest.mark.parametrize("slew, window", [(0, 251e-12), (2, 600e-12), (6, 8378e-12)])
def test_disable_window_by_hand(slew, window):
    # ramp, then the longer of the ramp and 200 ps, then the 20 ps margin, up to a whole picosecond
    found = characterise.disable_window(Point(slew, 0), 1)
    print(f"slew {slew}: {found * 1e12:.3f} ps")
    assert found == pytest.approx(window, abs=1.01e-12)
    assert found >= window - 1e-18


def test_capacitance_deck_ramps_the_floating_output(tmp_path):
    corner = characterise.corners()[0]
    text, (rise, fall, stop) = characterise.capacitance_deck("bf33_fnand2_1", "Y", corner, tmp_path / "x.spice",
                                                             ("A", "B", "C", "Y", "VDD", "VSS"))
    print(text)
    # every driver of Y is off with A and B high and C low
    assert "vpin_a a 0 3.3\n" in text and "vpin_b b 0 3.3\n" in text and "vpin_c c 0 0\n" in text
    ramp = Point(characterise.CAPACITANCE_POINT, 0).ramp
    assert fall - rise == pytest.approx(ramp + characterise.CAPACITANCE_SETTLE_S, rel=1e-6, abs=0)
    assert stop - fall == pytest.approx(ramp + characterise.CAPACITANCE_SETTLE_S, rel=1e-6, abs=0)
    assert "wrdata capacitance.txt v(y) i(vforce)" in text


def test_capacitance_deck_ramps_back_to_ground(tmp_path):
    corner = characterise.corners()[0]
    text, _ = characterise.capacitance_deck("bf33_fnand2_1", "Y", corner, tmp_path / "x.spice",
                                            ("A", "B", "C", "Y", "VDD", "VSS"))
    # up over 0.29 ns after 20 ps, held for 1 ns, then down over 0.29 ns
    assert "vforce y 0 pwl(0 0 2e-11 0 3.1e-10 3.3 1.31e-09 3.3 1.6e-09 0)\n" in text


# disable edges and driver-off capacitance with ngspice left out

def c_disable_edge():
    _, disables = characterise.plan_runs("bf33_fnand2_1")
    return next(e for e in disables if e.related == "C")


def test_disable_edge_is_measured_at_every_slew_and_retried(monkeypatch, tmp_path):
    edge = c_disable_edge()
    decks, timed = [], []

    def run_deck(text, folder, name):
        decks.append(name)
        return "", 0.25

    # the slowest slew settles only once its window has been doubled
    def turn_off(time, voltage, forced, current, supply, edge_timed, vdd, level):
        timed.append(edge_timed)
        settled = len(decks) > 1 or edge_timed.ramp < Point(6, 0).ramp
        return waveform.EdgeFigures(1e-10, 1e-10, float("nan"), 1e-15, settled, 0.0)

    monkeypatch.setattr(characterise, "run_deck", run_deck)
    monkeypatch.setattr(characterise, "read_points", lambda path, columns: [[0.0, 1.0]] * (columns + 1))
    monkeypatch.setattr(waveform, "turn_off", turn_off)
    outcome = characterise.characterise_disable(edge, characterise.corners()[0], "x.spice",
                                                ("A", "B", "C", "Y", "VDD", "VSS"), tmp_path)
    print(decks, [t.stop - t.start for t in timed])
    assert decks == ["Cf_Y_disable_A1_B1", "Cf_Y_disable_A1_B1_retry1"]
    assert outcome.decks == 2 and outcome.cpu_seconds == 0.5
    assert sorted(outcome.points, key=lambda p: p.slew) == [Point(slew, 0) for slew in range(len(characterise.SLEWS_NS))]
    first = {t.ramp: t for t in timed[:len(characterise.SLEWS_NS)]}
    for slew in range(len(characterise.SLEWS_NS)):
        point = Point(slew, 0)
        assert first[point.ramp] == characterise.disable_edge(edge, point, 1)
        assert first[point.ramp].stop - first[point.ramp].start == pytest.approx(
            characterise.disable_window(point, 1), rel=1e-6, abs=0)
    assert timed[-1] == characterise.disable_edge(edge, Point(6, 0), 2)


def test_disable_waveform_without_a_driver_fails(monkeypatch, tmp_path):
    # the held output draws no current at all
    monkeypatch.setattr(characterise, "run_deck", lambda text, folder, name: ("", 0.1))
    monkeypatch.setattr(characterise, "read_points", lambda path, columns: [[0.0, 1.0]] + [[0.0, 0.0]] * columns)
    with pytest.raises(CharacteriseError, match="Cf_Y_disable_A1_B1.sp point 0: the output draws no current"):
        characterise.characterise_disable(c_disable_edge(), characterise.corners()[0], "x.spice",
                                          ("A", "B", "C", "Y", "VDD", "VSS"), tmp_path)


def capacitance_waveform(rise_capacitance, fall_capacitance, vdd, stop):
    """Time, v(y) and i(vforce) of the capacitance deck for an output of these capacitances."""
    rise = characterise.EDGE_MARGIN_S
    ramp = Point(characterise.CAPACITANCE_POINT, 0).ramp
    fall = rise + ramp + characterise.CAPACITANCE_SETTLE_S
    time = np.linspace(0, stop, 26001)
    current = np.zeros_like(time)
    # a source that delivers charge reads negative
    current[(time > rise) & (time < rise + ramp)] = -rise_capacitance * vdd / ramp
    current[(time > fall) & (time < fall + ramp)] = fall_capacitance * vdd / ramp
    return np.array([time, np.zeros_like(time), current])


@pytest.mark.parametrize("rise, fall", [(2e-15, 3e-15), (3e-15, 2e-15)])
def test_driver_off_capacitance_is_charge_over_swing(monkeypatch, tmp_path, rise, fall):
    corner = characterise.corners()[0]
    data = capacitance_waveform(rise, fall, corner.vdd, 2.6e-9)
    monkeypatch.setattr(characterise, "run_deck", lambda text, folder, name: ("", 0.5))
    monkeypatch.setattr(characterise, "read_points", lambda path, columns: data)
    found, cpu = characterise.characterise_capacitance("bf33_fnand2_1", "Y", corner, "x.spice",
                                                       ("A", "B", "C", "Y", "VDD", "VSS"), tmp_path)
    print(found)
    assert found["rise_capacitance"] == pytest.approx(rise * 1e12, rel=1e-2)
    assert found["fall_capacitance"] == pytest.approx(fall * 1e12, rel=1e-2)
    assert cpu == 0.5


@pytest.mark.parametrize("case", ["short", "nan"])
def test_garbled_capacitance_waveform_fails(monkeypatch, tmp_path, case):
    corner = characterise.corners()[0]
    # the waveform stops before the falling ramp ends, or holds a value that is not a number
    data = capacitance_waveform(2e-15, 2e-15, corner.vdd, 1.5e-9 if case == "short" else 2.6e-9)
    if case == "nan":
        data[2][100] = np.nan
    monkeypatch.setattr(characterise, "run_deck", lambda text, folder, name: ("", 0.5))
    monkeypatch.setattr(characterise, "read_points", lambda path, columns: data)
    with pytest.raises(CharacteriseError, match=str(tmp_path)):
        characterise.characterise_capacitance("bf33_fnand2_1", "Y", corner, "x.spice",
                                              ("A", "B", "C", "Y", "VDD", "VSS"), tmp_path)


# energy of a cell whose pins have one side state each

def test_energy_of_a_single_side_state_has_no_condition(monkeypatch):
    cells = dict(logic.CELLS)
    cells["test_nand2"] = logic.CellLogic(inputs=("A", "B"), outputs={"Y": "!(A & B)"})
    monkeypatch.setattr(logic, "CELLS", cells)
    monkeypatch.setattr(characterise, "output_drive", lambda cell, output, process: (5e3, 3e-15))
    monkeypatch.setattr(characterise, "inner_delay", lambda cell, process: 0.0)
    results = fake_results("test_nand2", lambda toggle, point: waveform.EdgeFigures(1e-10, 1e-10, 1e-14, 1e-15,
                                                                                     True, 0))
    leakage = [{"state": s, "total_w": 1e-12} for s in logic.states(("A", "B"))]
    found = characterise.cell_figures("test_nand2", results, leakage, 3.3)
    print(found["power"])
    # A is only ever measured with B high, so no when is needed
    assert sorted((p["related"], p["when"]) for p in found["power"]) == [("A", ""), ("B", "")]


# settling of a point with several edges

@pytest.mark.parametrize("first, second", [(True, False), (False, True)])
def test_point_with_one_unsettled_edge_has_not_settled(first, second):
    rise_edge = waveform.Edge(0, 1e-11, 1e-9, False, True)
    fall_edge = waveform.Edge(1e-9, 1e-11, 2e-9, True, False)
    result = PointResult(Point(0, 0), ((fall_edge, figures(first)), (rise_edge, figures(second))))
    assert not result.settled


# a run that measures two pins

def test_each_measured_pin_takes_its_own_probes(monkeypatch, tmp_path):
    # from A and C high, B rises and A falls, both moving Y
    found = {edge.name: edge for edge in logic.toggles("bf33_fnand2_1")}
    rise, fall = found["Br_Y_A1_C1"], found["Af_Y_B1_C1"]
    steps = (characterise.Step("B", True, rise), characterise.Step("A", False, fall))
    run = characterise.Run("bf33_fnand2_1", "two_pins", "Y", steps, rise.start.inputs)
    assert run.pins == ["B", "A"]
    probes = characterise.probes(run)
    print(probes)
    seen = []

    def measure(time, voltage, output, current, supply, edge, vdd, load, leakage):
        seen.append((edge.input_rising, probes[int(voltage[0]) - 1], probes[int(current[0]) - 1]))
        return waveform.EdgeFigures(1e-10, 1e-10, 0.0, 0.0, True, 0.0)

    # each column holds its own number, and Y starts high
    def read_points(path, columns):
        data = [[0.0, 1.0]] + [[float(k), float(k)] for k in range(1, columns + 1)]
        data[1] = [3.3, 3.3]
        return data

    monkeypatch.setattr(characterise, "run_deck", lambda text, folder, name: ("", 0.1))
    monkeypatch.setattr(characterise, "read_points", read_points)
    monkeypatch.setattr(waveform, "measure", measure)
    characterise.characterise_run(run, characterise.corners()[0], "x.spice", ("A", "B", "C", "Y", "VDD", "VSS"),
                                  tmp_path, {"A&B&C": 0.0, "!A&B&C": 0.0})
    assert set(seen) == {(True, "v(b)", "i(vpin_b)"), (False, "v(a)", "i(vpin_a)")}


# a cell with no inputs

TIE = """\
* bf33_tie_1, extracted
.subckt bf33_tie_1 HI LO VDD VSS
X0 HI LO VDD VDD sg13_hv_pmos w=2u l=0.45u
X1 LO HI VSS VSS sg13_hv_nmos w=1u l=0.45u
Cw0 HI LO 1e-16
.ends bf33_tie_1
"""
TIE_PORTS = ("HI", "LO", "VDD", "VSS")


def test_tie_netlist_is_read_with_outputs_and_rails_alone(tmp_path):
    path, ports = characterise.read_netlist("bf33_tie_1", write_netlist(tmp_path, TIE, "bf33_tie_1"))
    assert ports == TIE_PORTS


def test_tie_has_no_runs_and_no_disable_edges():
    assert characterise.plan_runs("bf33_tie_1") == ([], [])


def test_tie_leakage_deck_takes_one_unsteered_operating_point(tmp_path):
    netlist, ports = characterise.read_netlist("bf33_tie_1", write_netlist(tmp_path, TIE, "bf33_tie_1"))
    deck = characterise.leakage_deck("bf33_tie_1", characterise.corners()[0], netlist, ports)
    print(deck)
    assert deck.count("\nop\n") == 1
    assert "xdut hi lo vdd vss bf33_tie_1\n" in deck
    assert "vpin" not in deck and "alter" not in deck and ".nodeset" not in deck
    assert "let total0 = -(3.3 * i(vvdd))" in deck
    assert "print level_hi" in deck and "print level_lo" in deck


def tie_leakage(monkeypatch, tmp_path, printed):
    monkeypatch.setattr(characterise, "run_deck", lambda text, folder, name: (printed, 0.1))
    return characterise.characterise_leakage("bf33_tie_1", characterise.corners()[0], "x.spice", TIE_PORTS, tmp_path)


def test_tie_leakage_is_its_one_state(monkeypatch, tmp_path):
    found, cpu = tie_leakage(monkeypatch, tmp_path, "supply0 = 2e-15\ntotal0 = 2e-15\nlevel_hi = 3.3\nlevel_lo = 0\n")
    assert found == [{"state": {}, "held": {}, "supply_w": 2e-15, "total_w": 2e-15}]
    assert cpu == 0.1


@pytest.mark.parametrize("hi, lo, passes", [
    (3.3 * 0.9 + 0.01, 0.0, True),
    (3.3 * 0.9 - 0.01, 0.0, False),
    (3.3, 0.33 - 0.01, True),
    (3.3, 0.33 + 0.01, False),
], ids=["hi_inside", "hi_past", "lo_inside", "lo_past"])
def test_tie_output_off_its_level_fails(monkeypatch, tmp_path, hi, lo, passes):
    printed = f"supply0 = 1e-15\ntotal0 = 1e-15\nlevel_hi = {hi}\nlevel_lo = {lo}\n"
    if passes:
        assert len(tie_leakage(monkeypatch, tmp_path, printed)[0]) == 1
    else:
        with pytest.raises(CharacteriseError, match="must hold"):
            tie_leakage(monkeypatch, tmp_path, printed)


@pytest.mark.parametrize("missing", ["level_hi", "level_lo"])
def test_tie_level_not_printed_fails(monkeypatch, tmp_path, missing):
    printed = "".join(f"{name} = {value}\n" for name, value in
                      (("supply0", 1e-15), ("total0", 1e-15), ("level_hi", 3.3), ("level_lo", 0.0)) if name != missing)
    with pytest.raises(CharacteriseError, match=f"printed no {missing}"):
        tie_leakage(monkeypatch, tmp_path, printed)


def test_tie_figures_hold_leakage_alone():
    states = [{"state": {}, "held": {}, "supply_w": 2e-15, "total_w": 3e-15}]
    figures = characterise.cell_figures("bf33_tie_1", [], states, 3.3)
    assert figures == {"leakage": [{"when": "", "value": pytest.approx(3e-3)}], "pins": {}, "timing": [], "power": []}


def test_whole_run_of_a_tie_takes_one_deck(monkeypatch, tmp_path, capsys):
    states = [{"state": {}, "held": {}, "supply_w": 2e-15, "total_w": 2e-15}]
    monkeypatch.setattr(characterise, "read_netlist", lambda cell, folder: ("x.spice", TIE_PORTS))
    monkeypatch.setattr(characterise, "characterise_leakage", lambda *arguments: (states, 0.5))
    corners = characterise.corners()
    characterise.characterise(["bf33_tie_1"], corners, "unused", tmp_path, 2)
    print(capsys.readouterr().out)
    for corner in corners:
        entry = json.loads((tmp_path / f"{corner.name}.json").read_text())["cells"]["bf33_tie_1"]
        assert (entry["decks"], entry["timing"], entry["power"], entry["pins"]) == (1, [], [], {})
        assert entry["leakage"] == [{"when": "", "value": pytest.approx(2e-3)}]


@pytest.mark.parametrize("scale, written", [(0.99, 0.0), (1.0, 1e-3), (1.01, 1.01e-3), (-0.99, 0.0)])
def test_static_power_under_the_resolution_is_zero(scale, written):
    watts = scale * characterise.LEAKAGE_RESOLUTION_W
    assert characterise.resolved_power("bf33_tie_1", (), watts) == pytest.approx(written, rel=1e-6, abs=0)


@pytest.mark.parametrize("cell, levels, state", [("bf33_tie_1", (), "of no inputs"), ("bf33_inv_1", (("A", 1),), "A")])
def test_static_power_below_zero_past_the_resolution_fails(cell, levels, state):
    message = f"{cell}: static power of -1.01e-15 W in the state {state} is below zero"
    with pytest.raises(CharacteriseError, match=message):
        characterise.resolved_power(cell, levels, -1.01 * characterise.LEAKAGE_RESOLUTION_W)


def test_static_power_at_minus_the_resolution_fails():
    with pytest.raises(CharacteriseError, match="below zero"):
        characterise.resolved_power("bf33_tie_1", (), -characterise.LEAKAGE_RESOLUTION_W)


def test_tie_noise_is_written_as_zero():
    states = [{"state": {}, "held": {}, "supply_w": -4.3e-18, "total_w": -4.3e-18}]
    assert characterise.cell_figures("bf33_tie_1", [], states, 3.3)["leakage"] == [{"when": "", "value": 0.0}]


# static power in the edge energy

# Charge that the supply delivers on an edge beyond the load's, in C
EXTRA_CHARGE = {True: 2e-15, False: 1e-15}

# The static current changes over this time just before each edge, in s
STEP_S = 1e-15


def inverter_waveforms(run, point, scale, corner, leakage):
    """time, Y, i(vvdd), A and i(vpin_a) of the inverter run, drawn with straight segments.

    The supply draws the static power of the input state reached, from each edge's start on,
    and a triangle of charge while Y moves.
    """
    vdd = corner.vdd
    reached = logic.when(run.start)
    supply = [(0.0, -leakage[reached] / vdd)]
    output, voltage = [(0.0, vdd)], [(0.0, 0.0)]
    for step, edge in characterise.edges(run, point, scale, corner.process):
        before = leakage[reached] / vdd
        reached = logic.when(step.toggle.end().inputs)
        after = leakage[reached] / vdd
        moving = edge.input_middle, (edge.input_middle + edge.stop) / 2
        charge = EXTRA_CHARGE[edge.output_rising] + (point.load_f * vdd if edge.output_rising else 0.0)
        peak = 2 * charge / (moving[1] - moving[0])
        supply += [(edge.start - STEP_S, -before), (edge.start, -after), (moving[0], -after),
                   (sum(moving) / 2, -after - peak), (moving[1], -after), (edge.stop, -after)]
        voltage += [(edge.start, vdd * (not edge.input_rising)), (edge.start + edge.ramp, vdd * edge.input_rising)]
        output += [(moving[0], vdd * (not edge.output_rising)), (moving[1], vdd * edge.output_rising)]

    # sample every trace at the corners of them all
    traces = [np.array(trace).T for trace in (output, supply, voltage)]
    time = np.unique(np.concatenate([t for t, _ in traces]))
    columns = [np.interp(time, t, v) for t, v in traces]
    return np.array([time, columns[0], columns[1], columns[2], np.zeros_like(time)])


def fake_inverter_decks(monkeypatch, corner, run, leakage):
    plans = []

    def sequence_deck(run, corner, netlist, ports, plan):
        plans.append(list(plan))
        return ""

    def read_points(path, columns):
        point, scale = plans[-1][int(Path(path).stem.removeprefix("point"))]
        return inverter_waveforms(run, point, scale, corner, leakage)

    monkeypatch.setattr(characterise, "sequence_deck", sequence_deck)
    monkeypatch.setattr(characterise, "run_deck", lambda text, folder, name: ("", 0.1))
    monkeypatch.setattr(characterise, "read_points", read_points)


@pytest.mark.parametrize("high", ["A", "!A"])
def test_edge_energy_takes_out_the_static_power_of_its_end_state(monkeypatch, tmp_path, high):
    # one state leaks ten times the other, in either order
    leakage = {"A": 1e-7, "!A": 1e-7, high: 1e-6}
    corner = characterise.corners()[0]
    run = inverter_run()
    fake_inverter_decks(monkeypatch, corner, run, leakage)
    outcome = characterise.characterise_run(run, corner, "x.spice", ("A", "Y", "VDD", "VSS"), tmp_path, leakage)

    # the energy left is the extra charge alone at every point, to within the 1e-7 of it that
    # the static current's 1 fs steps leave
    for toggle in run.measured:
        found = outcome.edge_results(toggle)
        assert set(found) == set(characterise.grid())
        energies = [figures.energy for figures in found.values()]
        expected = corner.vdd * EXTRA_CHARGE[toggle.output_rising]
        print(f"{toggle.name} ends in {logic.when(toggle.end().inputs)}: "
              f"{min(energies):.6g} to {max(energies):.6g} J, expected {expected:.6g} J")
        assert energies == pytest.approx([expected] * len(energies), rel=1e-5, abs=0)


@pytest.mark.parametrize("missing", ["A", "!A"])
def test_edge_into_a_state_without_leakage_fails(monkeypatch, tmp_path, missing):
    leakage = {"A": 1e-7, "!A": 1e-6}
    corner = characterise.corners()[0]
    run = inverter_run()
    fake_inverter_decks(monkeypatch, corner, run, leakage)
    with pytest.raises(CharacteriseError, match=f"bf33_inv_1: no leakage of the state {missing}$"):
        characterise.characterise_run(run, corner, "x.spice", ("A", "Y", "VDD", "VSS"), tmp_path,
                                      {state: watts for state, watts in leakage.items() if state != missing})


# workers

@pytest.mark.parametrize("cores", [{0, 1}, {0, 1, 2, 3, 4, 5}])
def test_workers_follow_the_cores_the_process_may_run_on(monkeypatch, cores):
    seen = []
    monkeypatch.setattr(characterise.os, "sched_getaffinity", lambda pid: cores)
    monkeypatch.setattr(characterise, "characterise", lambda cells, corners, netlists, out, workers: seen.append(workers))
    assert characterise.main(["bf33_inv_1"]) == 0
    assert seen == [len(cores)]


# simulator options

def test_sequences_take_the_looser_reltol_and_disable_edges_the_tighter(tmp_path):
    corner = characterise.corners()[0]
    sequence = characterise.sequence_deck(inverter_run(), corner, tmp_path / "x.spice", ("A", "Y", "VDD", "VSS"),
                                          [(Point(0, 0), 1)])
    _, disables = characterise.plan_runs("bf33_fnand2_1")
    disable = characterise.disable_deck(disables[0], corner, tmp_path / "x.spice", ("A", "B", "C", "Y", "VDD", "VSS"),
                                        [(Point(0, 0), 1)])
    assert " reltol=1e-3 " in sequence and "reltol=1e-4" not in sequence
    assert " reltol=1e-4 " in disable and "reltol=1e-3" not in disable

"""Specify blocks of the Verilog models."""

from pathlib import Path

import pytest

from bide import liberty, specify
from bide.liberty import TABLE_POINT

CASES = Path("tests/cases")
LIB = "tests/cases/small_typ.lib"

INVERTER = """\
// bf33_inv_1
// Specify delays are written by make verilog from tests/cases/small_typ.lib at input slew 0.174 ns and load 0.0234 pF
`timescale 1ns/1ps
`celldefine
module bf33_inv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);

  specify
    (A => Y) = (0.247, 0.136);
  endspecify
endmodule
`endcelldefine
"""

TAP = """\
// bf33_tap_1
// Specify delays are written by make verilog from tests/cases/small_typ.lib, which has no timing arcs for bf33_tap_1, so there is no specify block
`timescale 1ns/1ps
`celldefine
module bf33_tap_1 ();
endmodule
`endcelldefine
"""


def run(tmp_path, *cells, lib=LIB, models="cells"):
    out = tmp_path / "verilog"
    status = specify.main(["--lib", str(lib), "--models", str(models), "--out", str(out), *cells])
    return status, out


# filled models

def test_models_are_filled(tmp_path, capsys):
    status, out = run(tmp_path, "bf33_inv_1", "bf33_tap_1")
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert (out / "bf33_inv_1.v").read_text() == INVERTER
    assert (out / "bf33_tap_1.v").read_text() == TAP
    assert printed.splitlines() == [f"{out}/bf33_inv_1.v: 1 specify path", f"{out}/bf33_tap_1.v: 0 specify paths"]


def test_delays_are_cell_rise_then_cell_fall():
    library = liberty.read(LIB)
    assert specify.arcs(library, "bf33_inv_1") == [("A", "Y", (0.2468, 0.1357))]
    assert specify.arcs(library, "bf33_tap_1") == []


def bare(text):
    """A model without its note line and specify block."""
    lines = text.splitlines(keepends=True)
    del lines[1]
    if "specify\n" in text:
        start = next(k for k, line in enumerate(lines) if line.strip() == "specify")
        del lines[start - 1:start + 3]
    return "".join(lines)


def test_rest_of_model_is_kept(tmp_path):
    models = tmp_path / "bare"
    models.mkdir()
    (models / "bf33_inv_1.v").write_text(bare(INVERTER))
    (models / "bf33_tap_1.v").write_text(bare(TAP))
    assert "specify" not in bare(INVERTER) and "Specify" not in bare(TAP)
    status, out = run(tmp_path, "bf33_inv_1", "bf33_tap_1", models=models)
    assert status == 0
    assert (out / "bf33_inv_1.v").read_text() == INVERTER
    assert (out / "bf33_tap_1.v").read_text() == TAP


def test_committed_models_match_the_committed_liberty(tmp_path):
    status, out = run(tmp_path, "bf33_inv_1", "bf33_tap_1", lib="lib/bf33_typ_3p3V_25C.lib")
    assert status == 0
    for cell in ("bf33_inv_1", "bf33_tap_1"):
        assert (out / f"{cell}.v").read_text() == Path(f"cells/{cell}.v").read_text()


def test_filling_twice_changes_nothing(tmp_path):
    first = run(tmp_path / "first", "bf33_inv_1", "bf33_tap_1")[1]
    second = run(tmp_path / "second", "bf33_inv_1", "bf33_tap_1", models=first)[1]
    for cell in ("bf33_inv_1", "bf33_tap_1"):
        assert (second / f"{cell}.v").read_bytes() == (first / f"{cell}.v").read_bytes()


def test_old_block_and_note_are_replaced(tmp_path):
    status, out = run(tmp_path, "bf33_inv_1", "bf33_tap_1", models=CASES / "specify_models/old_block")
    assert status == 0
    assert (out / "bf33_inv_1.v").read_text() == INVERTER
    assert (out / "bf33_tap_1.v").read_text() == TAP


# refusals

@pytest.mark.parametrize("case, message", [
    ("specify_no_inv", "has no cell bf33_inv_1"),
    ("specify_rise_off_grid", "cell_rise has no point at load 0.0234 pF"),
    ("specify_fall_off_grid", "cell_fall has no point at load 0.0234 pF"),
    ("specify_no_cell_fall", "timing from A has no cell_fall"),
    ("specify_setup", "is setup_rising, and its specify path is not written yet"),
    ("specify_when", "has a when condition, and its specify path is not written yet"),
    ("specify_input_timing", "pin A timing from Y is on an input pin, and its specify check is not written yet"),
    ("specify_twice", "has two combinational arcs from A to Y"),
    ("specify_no_related", "has no related_pin"),
    ("units_time", "time_unit is '1ps', expected '1ns'"),
])
def test_liberty_is_refused(tmp_path, capsys, case, message):
    status, out = run(tmp_path, "bf33_inv_1", lib=CASES / f"{case}.lib")
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert f"tests/cases/{case}.lib:" in error
    assert message in error
    assert not out.exists()


def test_arc_from_a_pin_the_model_lacks_is_refused(tmp_path, capsys):
    status, _ = run(tmp_path, "bf33_inv_1", lib=CASES / "specify_not_port.lib")
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "cells/bf33_inv_1.v: bf33_inv_1 has no port B" in error


@pytest.mark.parametrize("case, message", [
    ("no_endmodule", "no endmodule"),
    ("two_endmodules", "more than one endmodule"),
    ("wrong_module", "the module is bf33_inv_2, not bf33_inv_1"),
    ("no_module_header", "no module header"),
    ("no_title", "the first line is not a title comment"),
    ("two_blocks", "more than one specify block"),
    ("open_specify", "specify and endspecify do not pair up"),
    ("stray_endspecify", "specify and endspecify do not pair up"),
    ("reversed", "specify, endspecify and endmodule are out of order"),
    ("after_endmodule", "specify, endspecify and endmodule are out of order"),
])
def test_model_is_refused(tmp_path, capsys, case, message):
    models = CASES / "specify_models" / case
    status, out = run(tmp_path, "bf33_inv_1", models=models)
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert f"{models}/bf33_inv_1.v: {message}" in error
    assert not out.exists()


def test_missing_model_is_refused(tmp_path, capsys):
    status, _ = run(tmp_path, "bf33_inv_1", models=tmp_path)
    assert status == 1
    assert f"{tmp_path}/bf33_inv_1.v: no Verilog model" in capsys.readouterr().err


def test_missing_liberty_is_refused(tmp_path, capsys):
    status, _ = run(tmp_path, "bf33_inv_1", lib=tmp_path / "nokit.lib")
    assert status == 1
    assert f"{tmp_path}/nokit.lib:0: no Liberty file" in capsys.readouterr().err


def test_one_failing_cell_writes_nothing(tmp_path, capsys):
    # bf33_nocell_1 has neither a model nor a cell in the case Liberty
    status, out = run(tmp_path, "bf33_inv_1", "bf33_nocell_1")
    print(capsys.readouterr().err)
    assert status == 1
    assert not out.exists()


def test_models_folder_is_required(tmp_path):
    with pytest.raises(SystemExit):
        specify.main(["--lib", LIB, "--out", str(tmp_path / "verilog"), "bf33_inv_1"])


# three-state paths

def point(group, kind):
    return liberty.value_at(liberty.table(group, kind), *TABLE_POINT)


def test_three_state_paths_give_verilogs_six_delays():
    library = liberty.read("lib/bf33_typ_3p3V_25C.lib")
    output = liberty.pin(liberty.cell(library, "bf33_fnand2_1"), "Y")
    paths = {source: delays for source, _, delays in specify.arcs(library, "bf33_fnand2_1")}
    print(paths)
    (combinational,) = liberty.timing(output, "A", "combinational")
    (enable,) = liberty.timing(output, "A", "three_state_enable")
    (disable,) = liberty.timing(output, "A", "three_state_disable")
    # 01, 10, 0z, z1, 1z, z0
    assert paths["A"] == (point(combinational, "cell_rise"), point(combinational, "cell_fall"),
                          point(disable, "cell_fall"), point(enable, "cell_rise"), point(disable, "cell_fall"),
                          point(combinational, "cell_fall"))
    (c_enable,) = liberty.timing(output, "C", "three_state_enable")
    (c_disable,) = liberty.timing(output, "C", "three_state_disable")
    assert paths["C"][2] == point(c_disable, "cell_rise")
    assert paths["C"][5] == point(c_enable, "cell_fall")
    # C never drives Y high, so its 01 takes its largest delay
    assert paths["C"][0] == max(point(c_enable, "cell_fall"), point(c_disable, "cell_rise"))


def test_three_state_case_is_written_with_six_delays():
    library = liberty.read(CASES / "specify_three_state.lib")
    ((source, output, delays),) = specify.arcs(library, "bf33_inv_1")
    assert (source, output, len(delays)) == ("A", "Y", 6)
    text = "".join(specify.block([(source, output, delays)]))
    assert text.count(",") == 5


@pytest.mark.parametrize("enable, disable", [(0.3, 0.1), (0.1, 0.3)])
def test_transition_that_a_pin_cannot_cause_takes_its_largest_delay(enable, disable):
    held = {("three_state_enable", "cell_fall"): enable, ("three_state_disable", "cell_rise"): disable}
    delays = specify.six_delays(held)
    # 01, 10, 0z, z1, 1z, z0
    assert delays == (0.3, enable, disable, 0.3, disable, enable)


# one-way arcs of a state-holding cell

def test_arc_that_moves_its_output_one_way_needs_only_that_table():
    assert specify.needed("bf33_mutex2_1", ["R1"], "G2") == {"cell_rise"}
    assert specify.needed("bf33_mutex2_1", ["R1"], "G1") == {"cell_rise", "cell_fall"}
    assert specify.needed("nokit_cell", ["A"], "Y") == {"cell_rise", "cell_fall"}


def test_side_state_of_a_when_condition_limits_the_tables_needed():
    assert specify.needed("bf33_mutex2_1", ["R1"], "G1", "R2") == {"cell_fall"}
    assert specify.needed("bf33_mutex2_1", ["R1"], "G1", "!R2") == {"cell_rise", "cell_fall"}


def test_one_way_arc_without_a_when_condition_needs_only_its_own_table():
    # R2 to G1 loses its when, so the edges of every side state count, and R2 only ever raises G1
    text = (CASES / "specify_mutex.lib").read_text()
    grant = 'when : "R1";\n        cell_rise'
    assert text.count(grant) == 1
    library = liberty.parse(text.replace(grant, "cell_rise"), "specify_mutex_without_when.lib")
    paths = {(source, output): delays for source, output, delays in specify.arcs(library, "bf33_mutex2_1")}
    assert paths[("R2", "G1")] == (0.31, 0.31)


def test_one_way_arc_takes_its_delay_for_both_edges(tmp_path):
    status, out = run(tmp_path, "bf33_mutex2_1", lib=CASES / "specify_mutex.lib")
    assert status == 0
    text = (out / "bf33_mutex2_1.v").read_text()
    print(text)
    assert "(R1 => G2) = (0.310, 0.310);" in text
    # R1 falling takes G1 low in both side states, and the slower one stands
    assert "(R1 => G1) = (0.200, 0.180);" in text


def test_tie_model_takes_no_specify_block(tmp_path):
    status, out = run(tmp_path, "bf33_tie_1", lib="lib/bf33_typ_3p3V_25C.lib")
    text = (out / "bf33_tie_1.v").read_text()
    print(text)
    assert status == 0
    assert specify.arcs(liberty.read("lib/bf33_typ_3p3V_25C.lib"), "bf33_tie_1") == []
    assert "has no timing arcs for bf33_tie_1, so there is no specify block" in text.splitlines()[1]
    assert "endspecify" not in text
    assert text == Path("cells/bf33_tie_1.v").read_text()

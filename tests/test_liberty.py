"""Liberty reader."""

import os
from pathlib import Path

import numpy as np
import pytest

from bide import liberty
from bide.liberty import TABLE_POINT, LibertyError

CASES = Path("tests/cases")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KIT_TYP = KIT / "sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def kit():
    print(f"reading {KIT_TYP}")
    return liberty.read(KIT_TYP)


def inverter_arc(library, cell="sg13g2_inv_1"):
    return liberty.timing(liberty.pin(liberty.cell(library, cell), "Y"), "A", "combinational")[0]


# the kit's Liberty files

def test_kit_typ_is_read(kit):
    names = liberty.cells(kit)
    print(f"{len(names)} cells")
    assert "sg13g2_inv_1" in names
    assert kit.name == "sg13g2_stdcell_typ_1p20V_25C"
    liberty.check_units(kit)


@pytest.mark.parametrize("path", sorted(KIT.glob("*.lib")), ids=lambda path: path.stem)
def test_every_kit_corner_is_read(path):
    library = liberty.read(path)
    print(f"{path.name}: {len(liberty.cells(library))} cells")
    assert liberty.cells(library)


def test_kit_inverter_rise_at_table_point(kit):
    # Each quoted row of values belongs to one index_1 entry (input slew), and its
    # entries run along index_2 (load), so the point is row 0.174 ns, column 0.0234 pF.
    table = liberty.table(inverter_arc(kit), "cell_rise")
    print(f"{table.label} at {TABLE_POINT}: {liberty.value_at(table, *TABLE_POINT)}")
    assert liberty.value_at(table, *TABLE_POINT) == 0.16103


def test_kit_0p172342_is_at_slew_0p0966_and_load_0p039(kit):
    table = liberty.table(inverter_arc(kit), "cell_rise")
    assert liberty.value_at(table, 0.0966, 0.039) == 0.172342


def test_kit_tables_as_arrays(kit):
    table = liberty.table(inverter_arc(kit), "cell_fall")
    assert table.values.shape == (7, 7)
    assert list(table.index_1) == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert list(table.index_2) == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert table.values[0, 0] == 0.0198838
    assert table.values[6, 6] == 1.92415
    assert table.variables == ("input_net_transition", "total_output_net_capacitance")


def test_kit_transition_grows_faster_with_load_than_with_slew(kit):
    # a check on the orientation: output slew is set by the load far more than by the input slew
    table = liberty.table(inverter_arc(kit), "rise_transition")
    along_load = table.values[0, -1] - table.values[0, 0]
    along_slew = table.values[-1, 0] - table.values[0, 0]
    print(f"along load {along_load:.3f} ns, along slew {along_slew:.3f} ns")
    assert along_load > 4 * along_slew


def test_kit_pins_and_power(kit):
    cell = liberty.cell(kit, "sg13g2_inv_1")
    assert cell.number("area") == 5.4432
    assert cell.number("cell_leakage_power") == 63.0032
    assert [g.get("when") for g in cell.children("leakage_power")] == ["A&!Y", "!A&Y"]
    assert liberty.pin(cell, "A").number("capacitance") == 0.00286745
    assert liberty.pin(cell, "A").complex("rise_capacitance_range") == [["0.00257641", "0.00326597"]]
    assert liberty.pin(cell, "Y").get("function") == "!(A)"
    power = liberty.internal_power(liberty.pin(cell, "Y"), "A")
    assert len(power) == 1
    assert liberty.value_at(liberty.table(power[0], "rise_power"), *TABLE_POINT) == 0.00165515


def test_kit_conditional_arcs(kit):
    y = liberty.pin(liberty.cell(kit, "sg13g2_a21oi_1"), "Y")
    arcs = liberty.timing(y, "B1", "combinational")
    print(f"B1 arcs: {[g.get('when') for g in arcs]}")
    assert len(arcs) > 1
    assert any("when" in g.attributes for g in arcs)
    assert liberty.timing(y, "B1", "three_state_enable") == []


def test_kit_buf_4_has_no_table_point(kit):
    # sg13g2_buf_4 is characterised on a load grid four times as wide, without 0.0234 pF
    arc = liberty.timing(liberty.pin(liberty.cell(kit, "sg13g2_buf_4"), "X"), "A")[0]
    with pytest.raises(LibertyError, match=r"sg13g2_stdcell_typ_1p20V_25C.lib:\d+: .*no point at load 0.0234 pF"):
        liberty.value_at(liberty.table(arc, "cell_rise"), *TABLE_POINT)


def test_missing_cell_and_pin_are_refused(kit):
    with pytest.raises(LibertyError, match="has no cell bf33_inv_1"):
        liberty.cell(kit, "bf33_inv_1")
    with pytest.raises(LibertyError, match="has no pin Z"):
        liberty.pin(liberty.cell(kit, "sg13g2_inv_1"), "Z")


# syntax

def test_comments_strings_and_continuations():
    text = (
        "// leading note\n"
        "library (demo) { /* a note\n spread over lines */\n"
        '  comment : "a // b /* c */";\n'
        "  cell (x) {\n"
        "    area : 1.5; // trailing note\n"
        '    when : "A&\\\n!B";\n'
        '    values ( \\\n      "1, 2", \\\n      "3, 4" \\\n    );\n'
        "  }\n"
        "}\n"
    )
    library = liberty.parse(text, "demo.lib")
    cell = liberty.cell(library, "x")
    assert library.get("comment") == "a // b /* c */"
    assert cell.number("area") == 1.5
    assert cell.get("when") == "A&!B"
    assert cell.complex("values") == [["1, 2", "3, 4"]]
    assert cell.line == 5


def test_good_case_files_are_read():
    for name in ("small_typ.lib", "small_slow.lib"):
        library = liberty.read(CASES / name)
        liberty.check_units(library)
        assert liberty.cells(library) == ["bf33_inv_1", "bf33_faoi21_1", "bf33_tap_1"]


@pytest.mark.parametrize("case, line, message", [
    ("liberty_extra_brace", 9, "closing brace with no open group"),
    ("liberty_unclosed_group", 7, r"file ends inside library \(cases\), which opens at line 2"),
    ("liberty_truncated", 46, "file ends inside the arguments of values"),
    ("liberty_no_value", 7, "attribute function has no value"),
    ("liberty_no_colon_value", 7, "attribute function has no value"),
    ("liberty_stray_text", 7, "cannot read 'this' followed by 'line'"),
    ("liberty_backslash", 7, "backslash is not at the end of a line"),
    ("liberty_open_string", 7, "string is never closed"),
    ("liberty_open_comment", 9, "comment is never closed"),
    ("liberty_no_semicolon", 8, "attribute function is not closed by a semicolon"),
    ("liberty_twice", 7, r"area is given twice in bf33_inv_1 \(first at line 5\)"),
    ("liberty_bad_group_end", 7, r"pin \(A\) is followed by 'area'"),
    ("liberty_bad_arguments", 7, "cannot read '\"0.2\"' in the arguments of index_1"),
    ("liberty_argument_punctuation", 7, "cannot read ',' in the arguments of index_1"),
    ("liberty_value_punctuation", 7, "cannot read '{' as the value of function"),
    ("liberty_string_head", 7, "cannot read '\"function\"'"),
    ("liberty_empty", 1, "no library group"),
    ("liberty_two_libraries", 9, "second library group"),
    ("liberty_top_attribute", 9, "attribute time_unit stands outside the library group"),
])
def test_garbled_file_is_refused(case, line, message):
    path = CASES / f"{case}.lib"
    with pytest.raises(LibertyError, match=f"^{path}:{line}: {message}") as error:
        liberty.read(path)
    print(error.value)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(LibertyError, match=f"{tmp_path}/nokit.lib:0: no Liberty file"):
        liberty.read(tmp_path / "nokit.lib")


def test_file_of_another_kind_is_refused():
    with pytest.raises(LibertyError, match="tests/cases/garbled.gds:1: cannot read 'This' followed by 'is'"):
        liberty.read(CASES / "garbled.gds")


def test_binary_file_is_refused():
    with pytest.raises(LibertyError, match="tests/cases/liberty_binary.lib:0: cannot read .*utf-8"):
        liberty.read(CASES / "liberty_binary.lib")


def test_folder_is_refused(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file"):
        liberty.read(tmp_path)


@pytest.mark.parametrize("value", ["wide", "nan", "inf"])
def test_attribute_that_is_not_a_number_is_refused(value):
    library = liberty.parse(f"library (demo) {{\n  cell (x) {{\n    area : {value};\n  }}\n}}\n", "demo.lib")
    with pytest.raises(LibertyError, match=f"^demo.lib:3: x area is not a number \\('{value}'\\)"):
        liberty.cell(library, "x").number("area")


def test_cell_given_twice_is_refused():
    library = liberty.parse("library (demo) {\n  cell (x) {\n  }\n  cell (x) {\n  }\n}\n", "demo.lib")
    with pytest.raises(LibertyError, match="^demo.lib:4: library demo has cell x twice"):
        liberty.cell(library, "x")


# units

@pytest.mark.parametrize("case, message", [
    ("units_time", "time_unit is '1ps', expected '1ns'"),
    ("units_voltage", "voltage_unit is '1mV', expected '1V'"),
    ("units_leakage", "leakage_power_unit is '1nW', expected '1pW'"),
    ("units_load", r"capacitive_load_unit is \('1', 'ff'\), expected \(1,pf\)"),
    ("units_no_time", "has no time_unit"),
    ("units_no_load", "has 0 capacitive_load_unit"),
])
def test_other_units_are_refused(case, message):
    library = liberty.read(CASES / f"{case}.lib")
    with pytest.raises(LibertyError, match=message):
        liberty.check_units(library)


# tables

@pytest.fixture(scope="module")
def small():
    return liberty.read(CASES / "small_typ.lib")


def test_case_table_at_table_point(small):
    arc = inverter_arc(small, "bf33_inv_1")
    assert liberty.value_at(liberty.table(arc, "cell_rise"), *TABLE_POINT) == 0.2468
    assert liberty.value_at(liberty.table(arc, "cell_fall"), *TABLE_POINT) == 0.1357


@pytest.mark.parametrize("slew, load", [
    (0.174 * (1 + 5e-7), 0.0234),
    (0.174, 0.0234 * (1 - 5e-7)),
    (0.1740, 0.02340),
])
def test_point_within_grid_tolerance_is_read(small, slew, load):
    table = liberty.table(inverter_arc(small, "bf33_inv_1"), "cell_rise")
    assert liberty.value_at(table, slew, load) == 0.2468


@pytest.mark.parametrize("slew, load, message", [
    (0.174 * (1 + 2e-6), 0.0234, "no point at input slew"),
    (0.174 * (1 - 2e-6), 0.0234, "no point at input slew"),
    (0.175, 0.0234, "no point at input slew 0.175 ns"),
    (0.174, 0.0234 * (1 + 2e-6), "no point at load"),
    (0.174, 0.0234 * (1 - 2e-6), "no point at load"),
    (0.174, 0.03, "no point at load 0.03 pF"),
    (3.0, 0.0234, "no point at input slew 3 ns"),
    (0.174, 0.5, "no point at load 0.5 pF"),
])
def test_point_off_the_grid_is_refused(small, slew, load, message):
    table = liberty.table(inverter_arc(small, "bf33_inv_1"), "cell_rise")
    with pytest.raises(LibertyError, match=f"small_typ.lib:\\d+: bf33_inv_1 pin Y timing from A cell_rise has {message}"):
        liberty.value_at(table, slew, load)


def test_one_dimensional_table_is_refused():
    table = liberty.Table(np.array([0.174]), np.array([]), np.array([1.0]), ("input_net_transition",), "x.lib:1", "t")
    with pytest.raises(LibertyError, match="not a table of input slew by load"):
        liberty.value_at(table, *TABLE_POINT)


@pytest.mark.parametrize("case, message", [
    ("table_ragged", "has rows of 7, 7, 7, 7, 7, 7 values, its indexes give 7 by 7"),
    ("table_short_row", "has rows of 7, 7, 7, 6, 7, 7, 7 values"),
    ("table_not_number", "values holds '0.31x', not a number"),
    ("table_nan", "values holds 'nan', not a number"),
    ("table_index_order", "index_2 is not increasing"),
    ("table_no_template", "uses table template TIMING_DELAY_9x9, which is not defined"),
])
def test_garbled_table_is_refused(case, message):
    library = liberty.read(CASES / f"{case}.lib")
    with pytest.raises(LibertyError, match=f"{case}.lib:\\d+: bf33_inv_1 pin Y timing from A cell_rise {message}") as error:
        liberty.table(inverter_arc(library, "bf33_inv_1"), "cell_rise")
    print(error.value)


@pytest.mark.parametrize("case, message", [
    ("table_slew_variable", "has total_output_net_capacitance as index_1, not the input slew"),
    ("table_load_variable", "has input_net_transition as index_2, not the load"),
])
def test_template_of_other_variables_is_refused(case, message):
    library = liberty.read(CASES / f"{case}.lib")
    table = liberty.table(inverter_arc(library, "bf33_inv_1"), "cell_rise")
    with pytest.raises(LibertyError, match=message):
        liberty.value_at(table, *TABLE_POINT)


def test_missing_table_is_refused():
    library = liberty.read(CASES / "specify_no_cell_fall.lib")
    with pytest.raises(LibertyError, match="bf33_inv_1 pin Y timing from A has no cell_fall"):
        liberty.table(inverter_arc(library, "bf33_inv_1"), "cell_fall")


def test_complex_attribute_outside_the_library_is_refused():
    with pytest.raises(LibertyError, match="^demo.lib:1: attribute capacitive_load_unit stands outside the library group"):
        liberty.parse("capacitive_load_unit (1,pf);\nlibrary (demo) {\n}\n", "demo.lib")


NARROW = """\
library (demo) {
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (x) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
"""


def test_table_of_two_slews_by_three_loads_is_read():
    library = liberty.parse(NARROW, "demo.lib")
    table = liberty.table(inverter_arc(library, "x"), "cell_rise")
    assert table.values.shape == (2, 3)
    assert liberty.value_at(table, *TABLE_POINT) == 5.0


# reading between grid points

@pytest.mark.parametrize("slew, load", [(0.0186, 0.001), (0.174, 0.0234), (0.3294, 0.039), (2.5074, 0.3)])
def test_value_between_grid_points_is_the_grid_value(small, slew, load):
    table = liberty.table(inverter_arc(small, "bf33_inv_1"), "cell_rise")
    assert liberty.value_between(table, slew, load) == pytest.approx(liberty.value_at(table, slew, load), rel=1e-12, abs=0)


def test_value_between_two_loads_is_on_their_chord():
    table = liberty.table(inverter_arc(liberty.parse(NARROW, "demo.lib"), "x"), "cell_rise")
    load = 0.001 + 0.25 * (0.0234 - 0.001)
    print(f"at {load} pF: {liberty.value_between(table, 0.174, load)}")
    assert liberty.value_between(table, 0.174, load) == pytest.approx(4.25)
    assert liberty.value_between(table, 0.0966, 0.0312) == pytest.approx(2.5)


def test_value_between_slews_and_loads_is_bilinear():
    table = liberty.table(inverter_arc(liberty.parse(NARROW, "demo.lib"), "x"), "cell_rise")
    slew = 0.0966 + 0.75 * (0.174 - 0.0966)
    load = 0.0234 + 0.5 * (0.039 - 0.0234)
    # rows 2.5 and 5.5 at the middle of the second load interval
    assert liberty.value_between(table, slew, load) == pytest.approx(0.25 * 2.5 + 0.75 * 5.5)


@pytest.mark.parametrize("slew, load, message", [
    (0.0185, 0.0234, "no interval around input slew 0.0185 ns, which lies outside 0.0186 to 2.5074"),
    (2.6, 0.0234, "no interval around input slew 2.6 ns"),
    (0.174, 0.0009, "no interval around load 0.0009 pF, which lies outside 0.001 to 0.3"),
    (0.174, 0.31, "no interval around load 0.31 pF"),
    (float("nan"), 0.0234, "no interval around input slew nan ns"),
    (0.174, float("nan"), "no interval around load nan pF"),
])
def test_value_outside_the_grid_is_refused(small, slew, load, message):
    table = liberty.table(inverter_arc(small, "bf33_inv_1"), "cell_rise")
    with pytest.raises(LibertyError, match=f"bf33_inv_1 pin Y timing from A cell_rise has {message}"):
        liberty.value_between(table, slew, load)


@pytest.mark.parametrize("case, message", [
    ("table_slew_variable", "has total_output_net_capacitance as index_1, not the input slew"),
    ("table_load_variable", "has input_net_transition as index_2, not the load"),
])
def test_value_between_of_other_variables_is_refused(case, message):
    library = liberty.read(CASES / f"{case}.lib")
    table = liberty.table(inverter_arc(library, "bf33_inv_1"), "cell_rise")
    with pytest.raises(LibertyError, match=message):
        liberty.value_between(table, 0.174, 0.03)


def test_value_between_of_a_one_dimensional_table_is_refused():
    table = liberty.Table(np.array([0.174]), np.array([]), np.array([1.0]), ("input_net_transition",), "x.lib:1", "t")
    with pytest.raises(LibertyError, match="not a table of input slew by load"):
        liberty.value_between(table, 0.174, 0.03)

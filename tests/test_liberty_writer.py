"""Liberty writer on made-up results."""

import json

import numpy as np
import pytest

from bide import characterise, liberty, liberty_writer
from bide.liberty import TABLE_POINT
from bide.liberty_writer import WriterError

GRID = np.arange(49, dtype=float).reshape(7, 7)


def results(**changes):
    table = (GRID / 100 + 0.01).tolist()
    inverter = {
        "leakage": [{"when": "!A", "value": 0.4}, {"when": "A", "value": 0.8}],
        "pins": {"A": {"rise_capacitance": 0.006, "fall_capacitance": 0.004}},
        "timing": [{"related": "A", "output": "Y", "kind": "combinational", "sense": "negative_unate", "cell_rise": table,
                    "rise_transition": table, "cell_fall": table, "fall_transition": table}],
        "power": [{"related": "A", "output": "Y", "when": "", "rise_power": (GRID * 0 + 0.048).tolist(),
                   "fall_power": (GRID * 0 - 0.017).tolist()}],
    }
    inverter.update(changes)
    return {"corner": {"name": "typ_3p3V_25C", "process": "tt", "vdd": 3.3, "temp": 25},
            "slews_ns": list(characterise.SLEWS_NS), "loads_pf": list(characterise.LOADS_PF),
            "cells": {"bf33_inv_1": inverter, "bf33_tap_1": {"leakage": [{"when": "", "value": 0.0}], "pins": {},
                                                             "timing": [], "power": []},
                      "bf33_fill_1": {"leakage": [{"when": "", "value": 0.0}], "pins": {}, "timing": [], "power": []}}}


@pytest.fixture
def lef_folder(tmp_path):
    folder = tmp_path / "lef"
    folder.mkdir()
    (folder / "bf33_inv_1.lef").write_text("MACRO bf33_inv_1\n  SIZE 1.440 BY 6.300 ;\nEND bf33_inv_1\n")
    (folder / "bf33_tap_1.lef").write_text("MACRO bf33_tap_1\n  SIZE 1.920 BY 6.300 ;\nEND bf33_tap_1\n")
    (folder / "bf33_fill_1.lef").write_text("MACRO bf33_fill_1\n  SIZE 0.480 BY 6.300 ;\nEND bf33_fill_1\n")
    return folder


def write(tmp_path, lef_folder, data, cells=("bf33_inv_1", "bf33_tap_1")):
    path = tmp_path / "typ_3p3V_25C.json"
    path.write_text(json.dumps(data) if isinstance(data, dict) else data)
    return liberty_writer.write(path, list(cells), lef_folder)


def test_inverter_is_written(tmp_path, lef_folder):
    name, text = write(tmp_path, lef_folder, results())
    print(text[:400])
    assert name == "bf33_typ_3p3V_25C"
    assert text.startswith("/* bf33_typ_3p3V_25C: written by make lib")
    assert "area : 9.072;" in text and "area : 12.096;" in text
    assert "cell_leakage_power : 0.6;" in text
    assert "capacitance : 0.005;" in text
    assert 'function : "!A";' in text
    assert "timing_sense : negative_unate;" in text
    assert text.count("{") == text.count("}")


def test_energy_is_split_evenly():
    rise, fall = liberty_writer.even_split([[0.048]], [[-0.017]])
    assert rise[0][0] == pytest.approx(0.0155) and fall[0][0] == pytest.approx(0.0155)
    rise, fall = liberty_writer.even_split([[-0.017]], [[0.048]])
    assert rise[0][0] == pytest.approx(0.0155) and fall[0][0] == pytest.approx(0.0155)


def test_missing_results_fail(tmp_path, lef_folder):
    with pytest.raises(WriterError, match="no characterisation results"):
        liberty_writer.write(tmp_path / "none.json", ["bf33_inv_1"], lef_folder)


@pytest.mark.parametrize("text", ["{not json", "{\"cells\": {}}", "{\"corner\": {}}", "[]"])
def test_garbled_results_fail(tmp_path, lef_folder, text):
    with pytest.raises(WriterError):
        write(tmp_path, lef_folder, text)


def test_results_on_another_grid_fail(tmp_path, lef_folder):
    data = results()
    data["loads_pf"][0] = 0.002
    with pytest.raises(WriterError, match="grid"):
        write(tmp_path, lef_folder, data)


def test_cell_without_results_fails(tmp_path, lef_folder):
    data = results()
    del data["cells"]["bf33_tap_1"]
    with pytest.raises(WriterError, match="no results for bf33_tap_1"):
        write(tmp_path, lef_folder, data)


def test_cell_without_lef_fails(tmp_path, lef_folder):
    (lef_folder / "bf33_tap_1.lef").unlink()
    with pytest.raises(WriterError, match="no LEF"):
        write(tmp_path, lef_folder, results())


def test_value_that_is_not_a_number_fails(tmp_path, lef_folder):
    table = (GRID / 100).tolist()
    table[3][3] = float("nan")
    data = results()
    data["cells"]["bf33_inv_1"]["timing"][0]["cell_rise"] = table
    with pytest.raises(WriterError, match="nan"):
        write(tmp_path, lef_folder, data)


def test_table_of_the_wrong_shape_fails(tmp_path, lef_folder):
    data = results()
    data["cells"]["bf33_inv_1"]["timing"][0]["cell_fall"] = [[0.1] * 7] * 6
    with pytest.raises(WriterError, match="shape"):
        write(tmp_path, lef_folder, data)


def test_pin_without_capacitance_fails(tmp_path, lef_folder):
    with pytest.raises(WriterError, match="capacitance of pin A"):
        write(tmp_path, lef_folder, results(pins={}))


def test_output_without_timing_fails(tmp_path, lef_folder):
    with pytest.raises(WriterError, match="no timing"):
        write(tmp_path, lef_folder, results(timing=[]))


def test_cell_without_leakage_fails(tmp_path, lef_folder):
    with pytest.raises(WriterError, match="no leakage"):
        write(tmp_path, lef_folder, results(leakage=[]))


def test_written_tables_read_back(tmp_path, lef_folder):
    name, text = write(tmp_path, lef_folder, results())
    library = liberty.parse(text, f"{name}.lib")
    liberty.check_units(library)
    pin = liberty.pin(liberty.cell(library, "bf33_inv_1"), "Y")
    delay = liberty.table(liberty.timing(pin, "A")[0], "cell_rise")
    power = liberty.table(liberty.internal_power(pin, "A")[0], "rise_power")
    # 0.174 ns is slew 2 and 0.0234 pF is load 1
    assert liberty.value_at(delay, *TABLE_POINT) == pytest.approx(GRID[2][1] / 100 + 0.01)
    assert liberty.value_at(power, *TABLE_POINT) == pytest.approx(0.0155)


def test_only_the_tap_is_kept_from_synthesis(tmp_path, lef_folder):
    _, text = write(tmp_path, lef_folder, results())
    inverter, tap = text.split("cell (bf33_inv_1)")[1].split("cell (bf33_tap_1)")
    assert "dont_use : true;" in tap and "dont_touch : true;" in tap
    assert "dont_use" not in inverter and "dont_touch" not in inverter


def cell_section(text, cell):
    """The lines of one cell group, which the writer indents by two spaces."""
    return text.split(f"  cell ({cell}) {{\n", 1)[1].split("\n  }\n", 1)[0].splitlines()


def test_fill_is_kept_from_synthesis_and_marked_a_filler(tmp_path, lef_folder):
    # area from the LEF, leakage from its one state, and no pin but the rails, which Liberty leaves out
    _, text = write(tmp_path, lef_folder, results(), ("bf33_inv_1", "bf33_tap_1", "bf33_fill_1"))
    print("\n".join(cell_section(text, "bf33_fill_1")))
    assert cell_section(text, "bf33_fill_1") == ["    area : 3.024;", "    dont_touch : true;", "    dont_use : true;",
                                                 "    is_filler_cell : true;", "    cell_leakage_power : 0;"]
    assert "is_filler_cell" not in "".join(cell_section(text, "bf33_tap_1") + cell_section(text, "bf33_inv_1"))


def test_written_fill_reads_back(tmp_path, lef_folder):
    name, text = write(tmp_path, lef_folder, results(), ("bf33_inv_1", "bf33_tap_1", "bf33_fill_1"))
    library = liberty.parse(text, f"{name}.lib")
    fill = liberty.cell(library, "bf33_fill_1")
    assert fill.number("area") == pytest.approx(3.024)
    assert fill.number("cell_leakage_power") == 0
    assert (fill.get("dont_use"), fill.get("dont_touch"), fill.get("is_filler_cell")) == ("true", "true", "true")
    assert liberty.pins(fill) == []


def test_lef_without_size_fails(tmp_path, lef_folder):
    (lef_folder / "bf33_tap_1.lef").write_text("MACRO bf33_tap_1\nEND bf33_tap_1\n")
    with pytest.raises(WriterError, match="bf33_tap_1.lef: no SIZE"):
        write(tmp_path, lef_folder, results())


@pytest.mark.parametrize("directions", [{"Y": "OUTPUT"}, {"A": "OUTPUT", "Y": "OUTPUT"}])
def test_input_that_the_model_lacks_fails(directions):
    with pytest.raises(WriterError, match="pin A is not an input"):
        liberty_writer.cell_lines("bf33_inv_1", results()["cells"]["bf33_inv_1"], 9.072, directions)


def test_output_that_the_model_lacks_fails():
    with pytest.raises(WriterError, match="pin Y is not an output"):
        liberty_writer.cell_lines("bf33_inv_1", results()["cells"]["bf33_inv_1"], 9.072, {"A": "INPUT"})


def run_main(tmp_path, lef_folder, lib):
    (tmp_path / "char").mkdir(exist_ok=True)
    (tmp_path / "char" / "typ_3p3V_25C.json").write_text(json.dumps(results()))
    spec = tmp_path / "limits.toml"
    spec.write_text(f'[[corner]]\nname = "typ_3p3V_25C"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\nlib = ["{lib}"]\n')
    out = tmp_path / "build" / "lib"
    status = liberty_writer.main(["--results", str(tmp_path / "char"), "--lef", str(lef_folder), "--out", str(out),
                                  "--spec", str(spec), "bf33_inv_1", "bf33_tap_1"])
    return status, out


def test_main_writes_into_a_new_folder_and_over_an_old_one(tmp_path, lef_folder):
    for run in range(2):
        status, out = run_main(tmp_path, lef_folder, "lib/bf33_typ_3p3V_25C.lib")
        assert status == 0
        assert (out / "bf33_typ_3p3V_25C.lib").read_text().startswith("/* bf33_typ_3p3V_25C:")


def test_main_refuses_a_file_name_unlike_the_library(tmp_path, lef_folder, capsys):
    status, out = run_main(tmp_path, lef_folder, "lib/bf33_typ.lib")
    print(capsys.readouterr().err)
    assert status == 1
    assert list(out.iterdir()) == []


# three-state and state-holding cells

def fnand2_results(**changes):
    table = (GRID / 100 + 0.01).tolist()
    both = {"cell_rise": table, "rise_transition": table, "cell_fall": table, "fall_transition": table}
    pins = {pin: {"rise_capacitance": 0.007, "fall_capacitance": 0.007} for pin in "ABC"}
    pins["Y"] = {"rise_capacitance": 0.0027, "fall_capacitance": 0.0026}
    timing = [{"related": pin, "output": "Y", "kind": "combinational", "sense": "negative_unate", **both}
              for pin in "AB"]
    timing += [{"related": pin, "output": "Y", "kind": "three_state_enable", "sense": "negative_unate",
                "cell_rise": table, "rise_transition": table} for pin in "AB"]
    timing += [{"related": pin, "output": "Y", "kind": "three_state_disable", "sense": "positive_unate",
                "cell_fall": table, "fall_transition": table} for pin in "AB"]
    timing += [{"related": "C", "output": "Y", "kind": "three_state_enable", "sense": "positive_unate",
                "cell_fall": table, "fall_transition": table},
               {"related": "C", "output": "Y", "kind": "three_state_disable", "sense": "negative_unate",
                "cell_rise": table, "rise_transition": table}]
    cell = {"leakage": [{"when": "!A&!B&!C", "value": 0.1}], "pins": pins, "timing": timing, "power": []}
    cell.update(changes)
    return cell


FNAND2_PINS = {"A": "INPUT", "B": "INPUT", "C": "INPUT", "Y": "OUTPUT"}


def test_three_state_output_is_written_and_read_back(tmp_path):
    text = "\n".join(liberty_writer.header(results()["corner"], "bf33_typ_3p3V_25C")
                     + liberty_writer.cell_lines("bf33_fnand2_1", fnand2_results(), 21.168, FNAND2_PINS) + ["}", ""])
    print(text[-3000:])
    path = tmp_path / "fnand2.lib"
    path.write_text(text)
    cell = liberty.cell(liberty.read(path), "bf33_fnand2_1")
    output = liberty.pin(cell, "Y")
    assert output.get("three_state") == "A&B&!C"
    assert output.number("capacitance") == pytest.approx(0.00265)
    kinds = sorted((liberty.related_pins(g)[0], liberty.timing_type(g)) for g in liberty.timing(output))
    assert kinds == sorted([(p, k) for p in "AB" for k in ("combinational", "three_state_enable", "three_state_disable")]
                           + [("C", "three_state_enable"), ("C", "three_state_disable")])
    # a C enable holds the fall tables alone
    (group,) = liberty.timing(output, "C", "three_state_enable")
    assert liberty.has_table(group, "cell_fall") and not liberty.has_table(group, "cell_rise")


def test_three_state_output_without_capacitance_fails():
    cell = fnand2_results()
    del cell["pins"]["Y"]
    with pytest.raises(KeyError):
        liberty_writer.cell_lines("bf33_fnand2_1", cell, 21.168, FNAND2_PINS)


def test_combinational_arc_without_both_edges_fails():
    cell = fnand2_results()
    del cell["timing"][0]["cell_fall"]
    with pytest.raises(WriterError, match="combinational arc A to Y lacks an edge"):
        liberty_writer.cell_lines("bf33_fnand2_1", cell, 21.168, FNAND2_PINS)


def test_combinational_arc_with_an_edge_the_logic_lacks_fails():
    # R2 falling grants G1, and no edge of R2 takes G1 low
    table = (GRID / 100 + 0.01).tolist()
    both = {"cell_rise": table, "rise_transition": table, "cell_fall": table, "fall_transition": table}
    cell = mutex_results(both)
    with pytest.raises(WriterError, match="combinational arc R2 to G1 has an edge that the logic does not give it"):
        liberty_writer.cell_lines("bf33_mutex2_1", cell, 30.0, MUTEX_PINS)


def test_one_way_arc_of_a_state_holding_cell_is_written(tmp_path):
    table = (GRID / 100 + 0.01).tolist()
    rise = {"cell_rise": table, "rise_transition": table}
    lines = liberty_writer.cell_lines("bf33_mutex2_1", mutex_results(rise), 30.0, MUTEX_PINS)
    text = "\n".join(liberty_writer.header(results()["corner"], "bf33_typ_3p3V_25C") + lines + ["}", ""])
    path = tmp_path / "mutex.lib"
    path.write_text(text)
    found = liberty.cell(liberty.read(path), "bf33_mutex2_1")
    (group,) = [g for g in liberty.timing(liberty.pin(found, "G2")) if liberty.related_pins(g) == ["R1"]]
    assert liberty.has_table(group, "cell_rise") and not liberty.has_table(group, "cell_fall")
    assert group.get("when") == "R2"
    own = [g.get("when") for g in liberty.timing(liberty.pin(found, "G1")) if liberty.related_pins(g) == ["R1"]]
    assert own == ["!R2", "R2"]
    (statetable,) = found.children("statetable")
    assert statetable.names == ["R1 R2", "IQ1 IQ2"]
    assert statetable.get("table").split(",")[3].split() == ["H", "H", ":", "L", "L", ":", "X", "X"]
    assert [liberty.pin(found, node).get("direction") for node in ("IQ1", "IQ2")] == ["internal", "internal"]


def test_one_way_arc_without_its_edge_fails():
    cell = mutex_results({})
    with pytest.raises(WriterError, match="combinational arc R2 to G1 lacks an edge"):
        liberty_writer.cell_lines("bf33_mutex2_1", cell, 30.0, MUTEX_PINS)


def test_three_state_arc_without_tables_fails():
    cell = fnand2_results()
    cell["timing"][-1] = {"related": "C", "output": "Y", "kind": "three_state_disable", "sense": "negative_unate"}
    with pytest.raises(WriterError, match="three_state_disable arc C to Y has no tables"):
        liberty_writer.cell_lines("bf33_fnand2_1", cell, 21.168, FNAND2_PINS)


MUTEX_PINS = {"R1": "INPUT", "R2": "INPUT", "G1": "OUTPUT", "G2": "OUTPUT"}


def mutex_results(granting):
    """Figures of bf33_mutex2_1, a group for each side state, with these tables where a falling request
    grants the other side."""
    table = (GRID / 100 + 0.01).tolist()
    both = {"cell_rise": table, "rise_transition": table, "cell_fall": table, "fall_transition": table}
    fall = {"cell_fall": table, "fall_transition": table}
    timing = []
    for k, other in ((1, 2), (2, 1)):
        arc = {"related": f"R{k}", "kind": "combinational"}
        timing += [{**arc, "output": f"G{k}", "sense": "positive_unate", "when": f"!R{other}", **both},
                   {**arc, "output": f"G{k}", "sense": "positive_unate", "when": f"R{other}", **fall},
                   {**arc, "output": f"G{other}", "sense": "negative_unate", "when": f"R{other}", **granting}]
    return {"leakage": [{"when": "!R1&!R2&!G1&!G2", "value": 1.0}],
            "pins": {pin: {"rise_capacitance": 0.009, "fall_capacitance": 0.009} for pin in ("R1", "R2")},
            "timing": timing, "power": []}


def test_c_element_has_a_statetable_and_an_internal_node(tmp_path):
    table = (GRID / 100 + 0.01).tolist()
    both = {"cell_rise": table, "rise_transition": table, "cell_fall": table, "fall_transition": table}
    cell = {"leakage": [{"when": "!A&!B&!Y", "value": 1.0}],
            "pins": {pin: {"rise_capacitance": 0.009, "fall_capacitance": 0.009} for pin in "AB"},
            "timing": [{"related": pin, "output": "Y", "kind": "combinational", "sense": "positive_unate", **both}
                       for pin in "AB"],
            "power": []}
    lines = liberty_writer.cell_lines("bf33_c2_1", cell, 20.0, {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"})
    text = "\n".join(liberty_writer.header(results()["corner"], "bf33_typ_3p3V_25C") + lines + ["}", ""])
    print("\n".join(lines[:20]))
    path = tmp_path / "c2.lib"
    path.write_text(text)
    found = liberty.cell(liberty.read(path), "bf33_c2_1")
    (statetable,) = found.children("statetable")
    assert statetable.get("table").split(",")[1].split() == ["L", "H", ":", "-", ":", "N"]
    assert liberty.pin(found, "IQ").get("direction") == "internal"
    assert liberty.pin(found, "Y").get("function") == "IQ"


# a cell with no inputs

TIE_PINS = {"HI": "OUTPUT", "LO": "OUTPUT"}


def tie_results(**changes):
    cell = {"leakage": [{"when": "", "value": 0.002}], "pins": {}, "timing": [], "power": []}
    cell.update(changes)
    return cell


def test_tie_is_written_with_fixed_functions_and_no_arcs():
    lines = liberty_writer.cell_lines("bf33_tie_1", tie_results(), 9.072, TIE_PINS)
    print("\n".join(lines))
    assert lines == [
        "  cell (bf33_tie_1) {",
        "    area : 9.072;",
        "    cell_leakage_power : 0.002;",
        "    leakage_power () {",
        "      value : 0.002;",
        "    }",
        "    pin (HI) {",
        "      direction : output;",
        '      function : "1";',
        "    }",
        "    pin (LO) {",
        "      direction : output;",
        '      function : "0";',
        "    }",
        "  }",
    ]


def test_written_tie_reads_back(tmp_path, lef_folder):
    (lef_folder / "bf33_tie_1.lef").write_text("MACRO bf33_tie_1\n  SIZE 1.440 BY 6.300 ;\nEND bf33_tie_1\n")
    data = results()
    data["cells"]["bf33_tie_1"] = tie_results()
    name, text = write(tmp_path, lef_folder, data, ("bf33_inv_1", "bf33_tie_1"))
    found = liberty.cell(liberty.parse(text, f"{name}.lib"), "bf33_tie_1")
    assert found.number("area") == pytest.approx(9.072)
    assert found.number("cell_leakage_power") == pytest.approx(0.002)
    (leakage,) = found.children("leakage_power")
    assert leakage.number("value") == pytest.approx(0.002) and leakage.get("when") is None
    assert [(pin.name, pin.get("direction"), pin.get("function")) for pin in liberty.pins(found)] == [
        ("HI", "output", "1"), ("LO", "output", "0")]
    for pin in liberty.pins(found):
        assert liberty.timing(pin) == [] and liberty.internal_power(pin) == []
    assert found.get("dont_use") is None and found.get("dont_touch") is None


def test_tie_output_with_a_timing_arc_fails():
    table = (GRID / 100 + 0.01).tolist()
    timing = [{"related": "HI", "output": "LO", "kind": "combinational", "sense": "negative_unate",
               "cell_fall": table, "fall_transition": table}]
    with pytest.raises(WriterError, match="output LO has no inputs but has arcs"):
        liberty_writer.cell_lines("bf33_tie_1", tie_results(timing=timing), 9.072, TIE_PINS)


def test_tie_output_with_internal_power_fails():
    power = [{"related": "LO", "output": "HI", "when": "", "rise_power": (GRID * 0).tolist(),
              "fall_power": (GRID * 0).tolist()}]
    with pytest.raises(WriterError, match="output HI has no inputs but has arcs"):
        liberty_writer.cell_lines("bf33_tie_1", tie_results(power=power), 9.072, TIE_PINS)


def test_tie_output_that_the_model_lacks_fails():
    with pytest.raises(WriterError, match="pin LO is not an output"):
        liberty_writer.cell_lines("bf33_tie_1", tie_results(), 9.072, {"HI": "OUTPUT"})


def test_tie_without_leakage_fails():
    with pytest.raises(WriterError, match="bf33_tie_1: no leakage"):
        liberty_writer.cell_lines("bf33_tie_1", tie_results(leakage=[]), 9.072, TIE_PINS)

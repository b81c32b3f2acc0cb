"""Liberty files from the characteriser's results."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from bide import characterise, lef, logic

COMMAND = "make lib"
MAX_TRANSITION = characterise.SLEWS_NS[-1]
MAX_CAPACITANCE = characterise.LOADS_PF[-1]


class WriterError(ValueError):
    pass


def _number(value):
    if not np.isfinite(value):
        raise WriterError(f"cannot write {value} to Liberty")
    return f"{value:.6g}"


def _index(values):
    return '"' + ", ".join(_number(v) for v in values) + '"'


def _table(kind, template, values, indent):
    values = np.asarray(values, dtype=float)
    if values.shape != (len(characterise.SLEWS_NS), len(characterise.LOADS_PF)):
        raise WriterError(f"{kind} table has shape {values.shape}")
    pad = " " * indent
    rows = [f'{pad}    "' + ", ".join(_number(v) for v in row) + '"' for row in values]
    return [
        f"{pad}{kind} ({template}) {{",
        f"{pad}  index_1 ({_index(characterise.SLEWS_NS)});",
        f"{pad}  index_2 ({_index(characterise.LOADS_PF)});",
        f"{pad}  values ( \\",
        *[row + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)],
        f"{pad}  );",
        f"{pad}}}",
    ]


def cell_area(lef_path):
    path = Path(lef_path)
    if not path.exists():
        raise WriterError(f"{path}: no LEF")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise WriterError(f"{path}: no SIZE")
    return float(match.group(1)) * float(match.group(2))


def header(corner, name):
    vdd, temp = corner["vdd"], corner["temp"]
    lines = [
        f"/* {name}: written by {COMMAND} from ngspice runs on the netlists of signoff extract */",
        f"library ({name}) {{",
        '  comment : "bf33 3.3 V cells for IHP SG13G2, sg13_hv devices";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        f"  default_max_capacitance : {_number(MAX_CAPACITANCE)};",
        f"  default_max_transition : {_number(MAX_TRANSITION)};",
        "  default_output_pin_cap : 0;",
    ]
    for edge in ("fall", "rise"):
        lines.append(f"  input_threshold_pct_{edge} : 50;")
    lines += [f"  nom_process : 1;", f"  nom_temperature : {_number(temp)};", f"  nom_voltage : {_number(vdd)};"]
    for edge in ("fall", "rise"):
        lines.append(f"  output_threshold_pct_{edge} : 50;")
    lines.append("  slew_derate_from_library : 1;")
    for level, value in (("lower", 20), ("upper", 80)):
        for edge in ("fall", "rise"):
            lines.append(f"  slew_{level}_threshold_pct_{edge} : {value};")
    lines += [
        f"  operating_conditions ({corner['name']}) {{",
        "    process : 1;",
        f"    temperature : {_number(temp)};",
        f"    voltage : {_number(vdd)};",
        "  }",
        f"  default_operating_conditions : {corner['name']};",
        "  lu_table_template (delay_7x7) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(characterise.SLEWS_NS)});",
        f"    index_2 ({_index(characterise.LOADS_PF)});",
        "  }",
        "  power_lut_template (energy_7x7) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(characterise.SLEWS_NS)});",
        f"    index_2 ({_index(characterise.LOADS_PF)});",
        "  }",
    ]
    return lines


def even_split(rise, fall):
    """Half of the cycle's energy on each edge.

    The PMOS gate returns charge to VDD while the input rises and draws it back
    while it falls, so the energy of one edge alone can be negative.
    """
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    half = (rise + fall) / 2
    return half, half


def cell_lines(cell, figures, area, directions):
    cell_logic = logic.cell_logic(cell)
    lines = [f"  cell ({cell}) {{", f"    area : {_number(area)};"]
    # a tap or a fill only builds the row, so synthesis must neither use it nor size it away
    if cell_logic.physical:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    if cell_logic.fill:
        lines.append("    is_filler_cell : true;")
    states = figures["leakage"]
    if not states:
        raise WriterError(f"{cell}: no leakage figures")
    lines.append(f"    cell_leakage_power : {_number(np.mean([s['value'] for s in states]))};")
    for state in states:
        if state["when"]:
            lines += ["    leakage_power () {", f"      value : {_number(state['value'])};",
                      f'      when : "{state["when"]}";', "    }"]
        elif cell_logic.constant:
            lines += ["    leakage_power () {", f"      value : {_number(state['value'])};", "    }"]

    # inputs
    for pin in cell_logic.inputs:
        if directions.get(pin) != "INPUT":
            raise WriterError(f"{cell}: pin {pin} is not an input of the Verilog model")
        if pin not in figures["pins"]:
            raise WriterError(f"{cell}: no capacitance of pin {pin}")
        rise = figures["pins"][pin]["rise_capacitance"]
        fall = figures["pins"][pin]["fall_capacitance"]
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            f"      max_transition : {_number(MAX_TRANSITION)};",
            f"      capacitance : {_number((rise + fall) / 2)};",
            f"      rise_capacitance : {_number(rise)};",
            f"      fall_capacitance : {_number(fall)};",
            "    }",
        ]

    # internal nodes
    if cell_logic.state:
        table = [f"{inputs} : {present} : {after}" for inputs, present, after in logic.statetable(cell)]
        lines += [f'    statetable ("{" ".join(cell_logic.inputs)}", "{" ".join(cell_logic.state)}") {{',
                  '      table : "' + ", \\\n               ".join(table) + '";',
                  "    }"]
    for node in cell_logic.state:
        lines += [f"    pin ({node}) {{", "      direction : internal;", f'      internal_node : "{node}";', "    }"]

    # outputs, each combinational arc with the edges that the logic gives it
    moves = logic.arc_edges(cell)
    for output, function in cell_logic.outputs.items():
        if directions.get(output) != "OUTPUT":
            raise WriterError(f"{cell}: pin {output} is not an output of the Verilog model")
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{function}";']

        # a fixed level has no arc, so it has no table for a load limit to bound
        if cell_logic.constant:
            if any(entry["output"] == output for entry in figures["timing"] + figures["power"]):
                raise WriterError(f"{cell}: output {output} has no inputs but has arcs")
            lines.append("    }")
            continue
        if output in cell_logic.three_state:
            capacitance = figures["pins"][output]
            rise, fall = capacitance["rise_capacitance"], capacitance["fall_capacitance"]
            lines += [f'      three_state : "{cell_logic.three_state[output]}";',
                      f"      capacitance : {_number((rise + fall) / 2)};",
                      f"      rise_capacitance : {_number(rise)};",
                      f"      fall_capacitance : {_number(fall)};"]
        lines.append(f"      max_capacitance : {_number(MAX_CAPACITANCE)};")
        timing = [t for t in figures["timing"] if t["output"] == output]
        if not timing:
            raise WriterError(f"{cell}: output {output} has no timing")
        for entry in sorted(timing, key=lambda t: (logic.TIMING_TYPES.index(t["kind"]), t["related"], t.get("when", ""))):
            tables = [kind for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition") if kind in entry]
            edges = moves.get((entry["related"], output, entry.get("when", "")), set())
            expected = {kind for rising, pair in ((True, ("cell_rise", "rise_transition")),
                                                  (False, ("cell_fall", "fall_transition")))
                        if rising in edges for kind in pair}
            if entry["kind"] == "combinational" and set(tables) - expected:
                raise WriterError(f"{cell}: combinational arc {entry['related']} to {output} has an edge "
                                  f"that the logic does not give it")
            if entry["kind"] == "combinational" and expected - set(tables):
                raise WriterError(f"{cell}: combinational arc {entry['related']} to {output} lacks an edge")
            if not tables:
                raise WriterError(f"{cell}: {entry['kind']} arc {entry['related']} to {output} has no tables")
            lines += ["      timing () {", f'        related_pin : "{entry["related"]}";',
                      f"        timing_sense : {entry['sense']};", f"        timing_type : {entry['kind']};"]
            if entry.get("when"):
                lines.append(f'        when : "{entry["when"]}";')
            for kind in tables:
                lines += _table(kind, "delay_7x7", entry[kind], 8)
            lines.append("      }")
        for entry in (p for p in figures["power"] if p["output"] == output):
            rise, fall = even_split(entry["rise_power"], entry["fall_power"])
            lines += ["      internal_power () {", f'        related_pin : "{entry["related"]}";']
            if entry["when"]:
                lines.append(f'        when : "{entry["when"]}";')
            lines += _table("rise_power", "energy_7x7", rise, 8)
            lines += _table("fall_power", "energy_7x7", fall, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write(results_path, cells, lef_folder="build/lef", models="cells"):
    path = Path(results_path)
    if not path.exists():
        raise WriterError(f"{path}: no characterisation results")
    try:
        results = json.loads(path.read_text())
        corner, cell_results = results["corner"], results["cells"]
        if tuple(results["slews_ns"]) != characterise.SLEWS_NS or tuple(results["loads_pf"]) != characterise.LOADS_PF:
            raise WriterError(f"{path}: grid differs from the characteriser's")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise WriterError(f"{path}: cannot read the results ({error})") from error
    name = f"bf33_{corner['name']}"
    lines = header(corner, name)
    for cell in cells:
        if cell not in cell_results:
            raise WriterError(f"{path}: no results for {cell}")
        area = cell_area(Path(lef_folder) / f"{cell}.lef")
        try:
            directions = lef.directions(Path(models) / f"{cell}.v")
        except lef.LefError as error:
            raise WriterError(str(error)) from error
        try:
            lines += cell_lines(cell, cell_results[cell], area, directions)
        except (KeyError, TypeError) as error:
            raise WriterError(f"{path}: results of {cell} lack {error}") from error
    lines += ["}", ""]
    return name, "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bide.liberty_writer")
    parser.add_argument("--results", default="build/char")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--spec", default="signoff/bf33.limits.toml")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for corner in characterise.corners(args.spec):
            name, text = write(Path(args.results) / f"{corner.name}.json", args.cells, args.lef)
            target = out / Path(corner.lib).name
            if target.stem != name:
                raise WriterError(f"{corner.lib}: expected the name {name}.lib")
            target.write_text(text)
            print(f"liberty: {target}")
    except (WriterError, characterise.CharacteriseError, logic.LogicError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

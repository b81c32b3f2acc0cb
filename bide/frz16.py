"""bf33_frz16: the freezable 2-bit by 2-bit multiplier and its controller."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import networkx as nx

NAME = "bf33_frz16"
CONTROL = "c"
TIE_HIGH = "tie_hi"
DATA = ("a[0]", "a[1]", "b[0]", "b[1]")
OUTPUTS = ("y[0]", "y[1]", "y[2]", "y[3]")


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple

    def net(self, pin):
        return dict(self.pins)[pin]


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    width: int = 1

    @property
    def bits(self):
        if self.width == 1:
            return (self.name,)
        return tuple(f"{self.name}[{index}]" for index in range(self.width))


@dataclass(frozen=True)
class Macro:
    name: str
    ports: tuple
    instances: tuple


PORTS = (
    Port("a", "input", 2),
    Port("b", "input", 2),
    Port("frz", "input"),
    Port("req", "input"),
    Port("hold", "input"),
    Port("rst", "input"),
    Port("y", "output", 4),
    Port("fack", "output"),
    Port("rdy", "output"),
    Port("hgnt", "output"),
)


def gate(name, cell, **pins):
    return Instance(name, cell, tuple(pins.items()))


# multiplier chosen by python -m bide.decompose: front F-Gates with C tied high, then the frozen
# last level on the C net, each followed by its restoring inverter
NETWORK = (
    gate("front0", "bf33_faoi21_1", A1="a[0]", A2="b[1]", B="a[1]", C=TIE_HIGH, Y="f0"),
    gate("front1", "bf33_fnand2_1", A="a[0]", B="b[1]", C=TIE_HIGH, Y="f1"),
    gate("front2", "bf33_fnand2_1", A="a[1]", B="b[1]", C=TIE_HIGH, Y="f2"),
    gate("front3", "bf33_fnor2_1", A="a[0]", B="f0", C=TIE_HIGH, Y="f3"),
    gate("front4", "bf33_fnor2_1", A="b[0]", B="f2", C=TIE_HIGH, Y="f4"),
    gate("front5", "bf33_fnor2_1", A="f1", B="f2", C=TIE_HIGH, Y="f5"),
    gate("front6", "bf33_faoi21_1", A1="a[0]", A2="b[1]", B="f0", C=TIE_HIGH, Y="f6"),
    gate("front7", "bf33_faoi21_1", A1="a[1]", A2="b[0]", B="f1", C=TIE_HIGH, Y="f7"),
    gate("last0", "bf33_fnand2_1", A="a[0]", B="b[0]", C=CONTROL, Y="y0_n"),
    gate("last1", "bf33_faoi21_1", A1="f6", A2="b[0]", B="f7", C=CONTROL, Y="y1_n"),
    gate("last2", "bf33_faoi21_1", A1="f3", A2="b[1]", B="f4", C=CONTROL, Y="y2_n"),
    gate("last3", "bf33_fnand2_1", A="f5", B="b[0]", C=CONTROL, Y="y3_n"),
    gate("restore0", "bf33_inv_1", A="y0_n", Y="y[0]"),
    gate("restore1", "bf33_inv_1", A="y1_n", Y="y[1]"),
    gate("restore2", "bf33_inv_1", A="y2_n", Y="y[2]"),
    gate("restore3", "bf33_inv_1", A="y3_n", Y="y[3]"),
)

# controller: the mutex grants frz or hold, the C-element holds done_n, the NAND makes C
CONTROLLER = (
    gate("mutex", "bf33_mutex2_1", R1="frz", R2="hold", G1="grant", G2="hgnt"),
    gate("delay", "bf33_dly_1", A="req", Y="req_d"),
    gate("grant_inv", "bf33_inv_1", A="grant", Y="grant_n"),
    gate("req_inv", "bf33_inv_1", A="req_d", Y="req_d_n"),
    gate("done", "bf33_c2r_1", A="grant_n", B="req_d_n", R="rst", Y="done_n"),
    gate("control", "bf33_nand2_1", A="grant", B="done_n", Y="c_drive"),
    gate("driver", "bf33_buf_4", A="c_drive", Y=CONTROL),
    gate("far_inv", "bf33_inv_1", A=CONTROL, Y="far_n"),
    gate("fack_buf", "bf33_buf_1", A="far_n", Y="fack"),
    gate("rdy_buf", "bf33_buf_1", A="done_n", Y="rdy"),
)

TIE = (gate("tie", "bf33_tie_1", HI=TIE_HIGH, LO="tie_lo"),)


def macro():
    return Macro(NAME, PORTS, NETWORK + CONTROLLER + TIE)


# input changes

def data_levels(value):
    """Levels of a[0], a[1], b[0], b[1] for a value 0 to 15, with a = value % 4 and b = value // 4."""
    return {bit: (value >> index) & 1 for index, bit in enumerate(DATA)}


def transition_chain(start=0):
    """Values that walk every one of the 240 changes of a and b once, from start and back to it.

    Every value is entered and left 15 times, so the complete directed graph on the 16 values has an
    Euler circuit, and its changes can be run as one chain of cycles.
    """
    graph = nx.complete_graph(16, create_using=nx.DiGraph)
    values = [start] + [after for _, after in nx.eulerian_circuit(graph, source=start)]
    return values


# structural Verilog

def write_verilog(design, generator="make macro (python -m bide.frz16)"):
    lines = [f"// {design.name}: written by {generator} from bide/frz16.py, do not edit",
             "`timescale 1ns/1ps",
             f"module {design.name} ({', '.join(port.name for port in design.ports)});"]
    for port in design.ports:
        bus = f" [{port.width - 1}:0]" if port.width > 1 else ""
        lines.append(f"  {port.direction}{bus} {port.name};")

    # inner nets in order of first use
    port_bits = {bit for port in design.ports for bit in port.bits}
    wires = []
    for instance in design.instances:
        for _, net in instance.pins:
            if net not in port_bits and net not in wires:
                wires.append(net)
    lines.append("")
    lines += [f"  wire {net};" for net in wires]

    lines.append("")
    for instance in design.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins)
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", type=Path, required=True)
    args = parser.parse_args(argv)
    args.verilog.write_text(write_verilog(macro()))
    print(f"wrote {args.verilog}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

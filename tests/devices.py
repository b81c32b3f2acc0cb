"""Device parameters, extracted netlists and DC decks for the cross-checks."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from bide import bench, characterise

KIT = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"))
PARAMETERS = KIT / "models" / "sg13g2_moshv_parm.lib"
EPSILON_OXIDE = 3.9 * 8.854e-12
CORNERS = {c.name: c for c in characterise.corners()}
SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15, "": 1.0}

# A factor of 2 either way falls outside these bounds
LOW, HIGH = 0.8, 1.25


def model_parameter(device, name):
    """A parameter of the first sg13_hv model of that type, without its corner factor."""
    text = PARAMETERS.read_text()
    start = text.index(f".model sg13g2_hv_{device}mos_psp ")
    match = re.search(rf"\b{name}\s*=\s*'?([-+0-9.eE]+)", text[start:])
    assert match, f"{name} of the {device}mos model"
    return float(match.group(1))


def si(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([pufn]?)", text)
    return float(match.group(1)) * SCALE[match.group(2)]


def extracted(path):
    assert path.exists(), f"{path} is missing: run make extract"
    devices, capacitors = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            values = dict(word.split("=") for word in words[6:])
            devices.append({"name": words[0], "nodes": words[1:5], "type": words[5][-4],
                            **{k: si(v) for k, v in values.items()}})
        elif words and words[0].startswith("C"):
            capacitors.append((words[1], words[2], si(words[3])))
    return devices, capacitors


def run_ngspice(folder, name, text):
    """Run a deck in its own folder with the kit's .spiceinit; return what it printed."""
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / name).write_text(text)
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "PDK": "ihp-sg13g2", "HOME": str(folder)})
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def overlap(device):
    """Gate overlap capacitance of one side of an extracted device."""
    length = model_parameter(device["type"], "lov") - (1e-8 if device["type"] == "n" else 2.4e-8)
    return oxide(device["type"]) * length * device["w"]


def oxide(device):
    return EPSILON_OXIDE / model_parameter(device, "toxo")


def models():
    return KIT / "models" / "cornerMOShv.lib"


def deck(title, body, spec, netlist, **values):
    """A DC deck on an extracted netlist at one corner: its title, the kit's models and the supplies."""
    head = (f".lib {models()} mos_{spec.process}\n.include {netlist.resolve()}\n.temp {spec.temp}\n"
            f".option gmin=1e-15\nvvdd vdd 0 {spec.vdd}\nvvss vss 0 0\n")
    return f"* {title}\n" + body.format(head=head, vdd=spec.vdd, **values)


def bench_log(deck_path, corner, netlists, folder, name):
    """A bench deck's log on the given netlists, also when ngspice reported a failed measure."""
    text = bench.compose(deck_path, corner, netlists)
    try:
        log, _ = characterise.run_deck(text, folder, name)
    except characterise.CharacteriseError as error:
        log_path = Path(folder) / f"{name}.log"
        if not log_path.exists():
            raise
        print(f"ngspice: {error}")
        log = log_path.read_text()
    return log


def with_parameters(source, changes, folder):
    """A copy of a stand-in netlist in folder, with parameters of its subcircuits changed.

    changes maps each subcircuit to the parameters to set on its .subckt line.
    """
    text = Path(source).read_text()
    for cell, values in changes.items():
        for name, value in values.items():
            text, count = re.subn(rf"^(\.subckt {cell} .*\b{name})=\S+", rf"\g<1>={value}", text, flags=re.M)
            assert count == 1, f"the {cell} stand-in has no parameter {name}"
    path = Path(folder) / "standin.spice"
    path.write_text(text)
    return path

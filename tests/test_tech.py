"""Layer numbers against the PDK."""

import os
import re
from functools import lru_cache
from pathlib import Path
from xml.etree import ElementTree

import pytest

from bide.tech import LAYERS

CASES = Path(__file__).parent / "cases"


def read_layer_table(path):
    """Layer name to (GDS layer, datatype) from a KLayout .lyp file."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: not a layer table ({error})") from error
    if root.tag != "layer-properties":
        raise ValueError(f"{path}: top element is <{root.tag}>, not <layer-properties>")

    table = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)", source)
        if not name or not match:
            raise ValueError(f"{path}: cannot read layer {name!r} with source {source!r}")
        if name in table:
            raise ValueError(f"{path}: layer {name} is listed twice")
        table[name] = (int(match[1]), int(match[2]))
    if not table:
        raise ValueError(f"{path}: no layers")
    return table


@lru_cache(maxsize=None)
def kit_layers():
    # a missing PDK must fail the run, never skip it
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    assert path.is_file(), f"{path} is missing"
    return read_layer_table(path)


@pytest.mark.parametrize("name", sorted(LAYERS))
def test_layer_matches_kit(name):
    table = kit_layers()
    assert name in table, f"{name} is not in the kit's layer table"
    assert LAYERS[name] == table[name]


def test_kit_table_is_read():
    table = kit_layers()
    assert table["Activ.drawing"] == (1, 0)
    assert len(table) > len(LAYERS)


@pytest.mark.parametrize("case", ["garbled.lyp", "garbled_source.lyp"])
def test_garbled_table_is_refused(case):
    with pytest.raises(ValueError, match=re.escape(case)):
        read_layer_table(CASES / case)

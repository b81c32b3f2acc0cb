"""Row template rules."""

import pytest

from bide.tech import RULES
from bide.template import ROW, TemplateError, check

# field values 5 nm past each limit, and the rules check() must name
PAST = [
    ({"n_activ_low": 265}, {"TGO.a"}),
    ({"n_activ_high": 1905}, {"NW.d1"}),
    ({"p_activ_low": 3135}, {"NW.c1"}),
    ({"p_activ_high": 5685}, {"NW.c1"}),
    ({"p_activ_high": 6035}, {"NW.c1", "TGO.a"}),
    ({"psd_edge": 2295}, {"pSD.j1"}),
    ({"psd_edge": 2745}, {"pSD.i1", "pSD.d1"}),
    ({"psd_edge": 2525}, {"pSD.d1"}),
    ({"side_margin": 100}, {"Act.b"}),
    ({"n_activ_low": 1755}, {"Act.a"}),
    ({"p_activ_high": 3285}, {"Act.a"}),
    ({"tap_pitch_max": 40005}, {"LU.a", "LU.b"}),
    ({"site_width": 485}, {"site"}),
    ({"height": 6305}, {"site"}),
    ({"track_offset": 245}, {"site"}),
]

# field values exactly at a limit
AT = [
    {"n_activ_low": 270},
    {"psd_edge": 2300},
    {"side_margin": 105},
    {"n_activ_low": 1750},
    {"p_activ_high": 3290},
    {"tap_pitch_max": 40000},
]


def label(values):
    return " ".join(f"{key}={value}" for key, value in values.items())


def named_rules(error):
    return {part.split(":")[0] for part in str(error).split("; ")}


def test_row_passes():
    assert check(ROW) is ROW


@pytest.mark.parametrize("values, rules", PAST, ids=[label(p[0]) for p in PAST])
def test_past_limit_is_refused(values, rules):
    with pytest.raises(TemplateError) as caught:
        check(ROW.with_values(**values))
    assert named_rules(caught.value) == rules


@pytest.mark.parametrize("values", AT, ids=[label(a) for a in AT])
def test_at_limit_passes(values):
    check(ROW.with_values(**values))


def test_row_at_well_limits_passes():
    check(ROW)
    assert ROW.well_edge - ROW.n_activ_high == RULES["NW.d1"]
    assert ROW.p_activ_low - ROW.well_edge == RULES["NW.c1"]
    assert ROW.height - ROW.p_activ_high == RULES["NW.c1"]
    assert ROW.well_edge == ROW.psd_edge


def test_bands():
    assert ROW.max_wn == 1500
    assert ROW.max_wp == 2540
    assert ROW.tracks(1440) == [240, 720, 1200]

"""Grant delays of bf33_mutex2_1 from a second simulation with the other request held low."""

import re
from pathlib import Path

import pytest

from bide import characterise, liberty
from devices import CORNERS, deck, run_ngspice

MUTEX = Path("build/extracted/bf33_mutex2_1.spice")

# the grid's table point, its corners, and the points where the signoff arcs check times a race
POINTS = [(2, 1), (0, 0), (6, 6), (2, 6), (4, 1)]

# 5% or 2 ps, the bound of the signoff arcs check
RELATIVE, ABSOLUTE_NS = 0.05, 0.002

GRANT_DECK = """\
{head}vr1 r1 0 pwl(0 0 {start} 0 {end} {vdd})
vr2 r2 0 0
cload g1 0 {load}
xdut r1 r2 g1 g2 vdd vss bf33_mutex2_1
.control
tran {step} {stop} 0 {step}
meas tran request when v(r1)={half} rise=1
meas tran grant when v(g1)={half} rise=1
let delay_ns = (grant - request) * 1e9
print delay_ns
meas tran other max v(g2)
quit
.endc
.end
"""


def table(corner):
    cell = liberty.cell(liberty.read(Path(corner.lib)), "bf33_mutex2_1")
    (group,) = [g for g in liberty.timing(liberty.pin(cell, "G1"))
                if liberty.related_pins(g) == ["R1"] and g.get("when") == "!R2"]
    return liberty.table(group, "cell_rise")


def simulate(tmp_path, spec, slew, load):
    ramp = characterise.SLEWS_NS[slew] * characterise.RAMP_PER_SLEW * 1e-9
    start = 0.1e-9
    text = deck("bf33_mutex2_1 R1 rising with R2 held low", GRANT_DECK, spec, MUTEX, start=start, end=start + ramp,
                load=characterise.LOADS_PF[load] * 1e-12, step=2e-12, stop=start + ramp + 12e-9, half=spec.vdd / 2)
    printed = run_ngspice(tmp_path, f"grant_{slew}_{load}.sp", text)
    delay = re.search(r"^delay_ns\s*=\s*([-+0-9.eE]+)", printed, re.M)
    other = re.search(r"^other\s*=\s*([-+0-9.eE]+)", printed, re.M)
    assert delay and other, printed
    return float(delay.group(1)), float(other.group(1))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("point", POINTS, ids=[f"slew{s}_load{c}" for s, c in POINTS])
def test_grant_delay_with_the_other_request_low(corner, point, tmp_path):
    spec = CORNERS[corner]
    assert MUTEX.exists(), f"{MUTEX} is missing: run make extract"
    slew, load = point
    simulated, other = simulate(tmp_path, spec, slew, load)
    tabled = table(spec).values[slew][load]
    print(f"{corner}: slew {characterise.SLEWS_NS[slew]} ns, load {characterise.LOADS_PF[load]} pF: "
          f"table {tabled * 1000:.1f} ps, second simulation {simulated * 1000:.1f} ps, G2 at most {other:.3g} V")
    assert other < 0.1 * spec.vdd
    assert abs(tabled - simulated) <= max(RELATIVE * simulated, ABSOLUTE_NS)

"""Delay penalty of an F-Gate over its plain gate."""

import math


class PenaltyError(ValueError):
    pass


def delay(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PenaltyError(f"{what} is {value!r}, not a number")
    if not math.isfinite(value) or value <= 0:
        raise PenaltyError(f"{what} is {value}, not a positive delay")
    return float(value)


def penalty_pct(fgate, plain, source="an input"):
    """How much longer the F-Gate's delay is than the plain gate's, in %."""
    fgate = delay(fgate, f"the F-Gate delay from {source}")
    plain = delay(plain, f"the plain gate delay from {source}")
    return 100 * (fgate / plain - 1)


def worst_input(fgate, plain):
    """The input whose F-Gate delay exceeds the plain gate's by the largest share, and that share in %.

    Both arguments map each input to a delay of one output edge. A penalty can be negative, and
    the largest one is taken, not the largest in size.
    """
    if not fgate or not plain:
        raise PenaltyError("no delays to compare")
    if set(fgate) != set(plain):
        missing = sorted(set(fgate) ^ set(plain))
        raise PenaltyError(f"inputs {', '.join(map(str, missing))} have a delay for one gate alone")

    penalties = {name: penalty_pct(fgate[name], plain[name], name) for name in sorted(fgate)}
    worst = max(penalties, key=penalties.get)
    return worst, penalties[worst]

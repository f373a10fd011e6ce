# ---------------------------------------------------------------------------
# linearity.py  endpoint line, DNL and INL from transition levels
# ---------------------------------------------------------------------------
import math

from .errors import MeasureError


def _levels(transitions):
    levels = [float(level) for level in transitions]
    if len(levels) < 3:
        raise MeasureError(f"{len(levels)} transition levels are too few for an endpoint line")
    if not all(math.isfinite(level) for level in levels):
        raise MeasureError("a transition level is not a finite number")
    return levels


def endpoint_line(transitions):
    """(first level, LSB) of the line through the first and last transitions."""
    levels = _levels(transitions)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise MeasureError("the last transition is not above the first, so the endpoint line has no positive LSB")
    return levels[0], lsb


def dnl(transitions):
    """Each code width against the endpoint LSB, minus one, for the inner codes."""
    levels = _levels(transitions)
    _, lsb = endpoint_line(levels)
    return [(upper - lower) / lsb - 1 for lower, upper in zip(levels, levels[1:])]


def inl(transitions):
    """Each transition's distance from the endpoint line, in LSB."""
    levels = _levels(transitions)
    first, lsb = endpoint_line(levels)
    return [(level - (first + index * lsb)) / lsb for index, level in enumerate(levels)]


def worst(values):
    """The value of largest magnitude, with its index."""
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worst of")
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return values[index], index

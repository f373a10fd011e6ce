# ---------------------------------------------------------------------------
# liberty.py  internal energy of a cell's input pin from a Liberty file
# ---------------------------------------------------------------------------
import re

import numpy

from .errors import MeasureError

CAP_UNITS = {"pf": 1.0, "ff": 1e-3}


def group(text, kind, name, pattern=None):
    """Body of the one group `kind ("name") { ... }` in text (pattern: a regex for the name)."""
    pattern = re.escape(name) if pattern is None else pattern
    heads = [found for found in re.finditer(rf'\b{kind}\s*\(\s*"?{pattern}"?\s*\)\s*{{', text)]
    if len(heads) != 1:
        raise MeasureError(f"Liberty: {len(heads)} groups {kind} ({name}), not one")
    start = heads[0].end()
    depth = 1
    for index in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start:index]
    raise MeasureError(f"Liberty: {kind} ({name}) is not closed")


def energy_unit_pj(text):
    """Internal power's energy unit: the capacitive load unit times the voltage unit, in pJ."""
    cap = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', text)
    volt = re.search(r'voltage_unit\s*:\s*"([0-9.]+)V"', text)
    if not cap or not volt or cap[2].lower() not in CAP_UNITS:
        raise MeasureError("Liberty: no readable capacitive_load_unit or voltage_unit")
    return float(cap[1]) * CAP_UNITS[cap[2].lower()] * float(volt[1])


def table(body, kind):
    """(index_1, values) of the one-dimensional table kind in body."""
    inner = group(body, kind, kind, r'[^)"]*')
    index = re.search(r'index_1\s*\(\s*"([^"]*)"\s*\)', inner)
    values = re.search(r'values\s*\(\s*"([^"]*)"\s*\)', inner)
    if not index or not values or "index_2" in inner:
        raise MeasureError(f"Liberty: {kind} is not a one-dimensional table")
    try:
        index, values = ([float(word) for word in found[1].split(",")] for found in (index, values))
    except ValueError:
        raise MeasureError(f"Liberty: {kind} holds a word that is not a number") from None
    if len(index) != len(values) or len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise MeasureError(f"Liberty: {kind} index and values do not match")
    return index, values


def pin_energy_pj(text, cell, pin, transition_ns):
    """(rise, fall) internal energy in pJ of an input pin's one internal_power
    group, interpolated at an input transition in the table's time unit (ns)."""
    body = group(group(text, "cell", cell), "pin", pin)
    groups = re.findall(r"\binternal_power\s*\(\s*\)", body)
    if len(groups) != 1:
        raise MeasureError(f"Liberty: {cell} pin {pin} has {len(groups)} internal_power groups, not one")
    power = group(body, "internal_power", "")
    scale = energy_unit_pj(text)
    energies = []
    for kind in ("rise_power", "fall_power"):
        index, values = table(power, kind)
        if not index[0] <= transition_ns <= index[-1]:
            raise MeasureError(f"Liberty: transition {transition_ns} ns lies outside {kind}'s index")
        energies.append(float(numpy.interp(transition_ns, index, values)) * scale)
    return tuple(energies)

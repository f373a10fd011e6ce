# ---------------------------------------------------------------------------
# histogram.py  DNL and INL from the code histogram of a linear ramp
# ---------------------------------------------------------------------------
"""A ramp that runs past both ends of the range puts into each inner code a
number of samples proportional to its width. The endpoint line's LSB is the
mean inner width, so code k's DNL is its hits over the mean inner hits, minus
one, and the INL at each transition is the sum of the DNL of the codes below
it: zero at the first and last transitions, as for the endpoint line of
measure.linearity. The two end codes are open and take no part."""
from .errors import MeasureError

MIN_HITS = 16


def code_histogram(codes, count=16):
    """Hits of each code 0..count-1. Codes must be whole numbers in range."""
    hits = [0] * count
    found = 0
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int):
            try:
                value = float(code)
            except (TypeError, ValueError):
                raise MeasureError(f"a code is not a number: {code!r}") from None
            if value != int(value):
                raise MeasureError(f"a code is not a whole number: {code!r}")
            code = int(value)
        if not 0 <= code < count:
            raise MeasureError(f"code {code} is outside 0..{count - 1}")
        hits[code] += 1
        found += 1
    if found == 0:
        raise MeasureError("the record holds no codes")
    return hits


def _inner(hits):
    hits = list(hits)
    if len(hits) < 4:
        raise MeasureError(f"{len(hits)} codes are too few for a histogram DNL")
    if hits[0] < 1 or hits[-1] < 1:
        raise MeasureError("the ramp does not reach both end codes, so the end transitions are unknown")
    inner = hits[1:-1]
    mean = sum(inner) / len(inner)
    if mean < MIN_HITS:
        raise MeasureError(f"{mean:.1f} hits a code on average: too few for a histogram DNL (at least {MIN_HITS})")
    return inner, mean


def dnl(hits):
    """DNL in LSB of the inner codes 1..count-2, against the endpoint line."""
    inner, mean = _inner(hits)
    return [value / mean - 1 for value in inner]


def inl(hits):
    """INL in LSB at each of the count-1 transitions, against the endpoint line."""
    total = 0.0
    found = [0.0]
    for value in dnl(hits):
        total += value
        found.append(total)
    return found

# ---------------------------------------------------------------------------
# test_histogram.py  known answers for the ramp histogram DNL and INL
# ---------------------------------------------------------------------------
import pytest

from measure import histogram, linearity
from measure.errors import MeasureError


def ramp_codes(transitions, step=1 / 64, start=-9.0, stop=9.0):
    """Codes of a converter with these 15 transition levels (LSB) on a ramp."""
    codes = []
    level = start
    while level <= stop:
        codes.append(sum(level >= transition for transition in transitions))
        level += step
    return codes


def ideal(shift=None):
    levels = [float(t) for t in range(-7, 8)]
    for index, value in (shift or {}).items():
        levels[index] += value
    return levels


def test_ideal_ramp_has_no_dnl():
    hits = histogram.code_histogram(ramp_codes(ideal()))
    assert hits[1:-1] == [64] * 14
    assert max(map(abs, histogram.dnl(hits))) == pytest.approx(0.0, abs=1e-12)
    assert max(map(abs, histogram.inl(hits))) == pytest.approx(0.0, abs=1e-12)


def test_one_wide_code_against_the_endpoint_line():
    # code 5 (transitions 4 and 5) half an LSB wide on the high side: transition 5 moves up 0.5
    hits = [40] + [64] * 14 + [40]
    hits[5], hits[6] = 96, 32
    dnl, inl = histogram.dnl(hits), histogram.inl(hits)
    assert dnl[4] == pytest.approx(0.5) and dnl[5] == pytest.approx(-0.5)
    assert inl[5] == pytest.approx(0.5)
    assert len(dnl) == 14 and len(inl) == 15 and inl[0] == inl[-1] == 0


def test_histogram_agrees_with_the_transition_levels():
    levels = ideal({3: 0.25, 9: -0.375, 14: 0.5})
    hits = histogram.code_histogram(ramp_codes(levels))
    assert histogram.dnl(hits) == pytest.approx(linearity.dnl(levels), abs=1 / 64 * 1.1)
    assert histogram.inl(hits) == pytest.approx(linearity.inl(levels), abs=1 / 64 * 1.1)
    # sign: against the tilted endpoint line, 3 reads +0.14 and 9 reads -0.70
    assert histogram.inl(hits)[3] > 0.1 and histogram.inl(hits)[9] < -0.6


def test_gain_error_leaves_no_dnl():
    levels = [1.2 * t + 0.3 for t in range(-7, 8)]
    hits = histogram.code_histogram(ramp_codes(levels, start=-10.0, stop=10.0))
    assert max(map(abs, histogram.dnl(hits))) < 0.02


@pytest.mark.parametrize("codes", [[], [3, 4, "x"], [3, 16, 4], [1, 2.5], [-1, 0]])
def test_garbled_records_fail(codes):
    with pytest.raises(MeasureError):
        histogram.code_histogram(codes)


def test_a_ramp_short_of_an_end_fails():
    hits = histogram.code_histogram(ramp_codes(ideal(), start=-6.5))
    with pytest.raises(MeasureError):
        histogram.dnl(hits)


def test_too_few_hits_fail():
    hits = histogram.code_histogram(ramp_codes(ideal(), step=0.25))
    with pytest.raises(MeasureError):
        histogram.inl(hits)

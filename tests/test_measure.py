# ---------------------------------------------------------------------------
# test_measure.py  known answers for the measurement code
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy
import pytest

from measure import bisection, codes, linearity, patterns, spectrum
from measure.errors import MeasureError

CASES = Path(__file__).parent / "cases"


# ---- spectrum ------------------------------------------------------------------

def tone(count, cycles, amplitude, phase=0.0):
    return amplitude * numpy.sin(2 * math.pi * cycles * numpy.arange(count) / count + phase)


def test_sinad_of_two_tones():
    record = tone(128, 63, 1.0) + tone(128, 17, 0.1)
    assert spectrum.sinad_db(record, 63) == pytest.approx(20.0, abs=1e-9)


def test_enob_of_known_noise():
    # 0.5 codes rms of spurious tone on a 16-code range: log2(16 / (0.5 sqrt 12)) = 3.2075
    record = 7 * numpy.ones(128) + tone(128, 63, 7.0) + tone(128, 5, 0.5 * math.sqrt(2))
    assert spectrum.enob_bits(record, 63, 16) == pytest.approx(math.log2(16 / (0.5 * math.sqrt(12))), abs=1e-9)


def test_enob_of_ideal_quantiser():
    record = numpy.clip(numpy.floor(tone(4096, 1021, 8 * 10 ** (-1 / 20), 0.3)) + 8, 0, 15)
    assert 3.85 < spectrum.enob_bits(record, 1021, 16) < 3.95


def test_enob_picks_the_input_bin():
    record = tone(128, 63, 7.0) + tone(128, 5, 0.2)
    wrong_bin = spectrum.enob_bits(record, 5, 16)
    assert spectrum.enob_bits(record, 63, 16) > wrong_bin + 3


@pytest.mark.parametrize("count, cycles", [(128, 64), (128, 62), (128, 0), (128, 65), (4, 1)])
def test_spectrum_refuses_bad_records(count, cycles):
    with pytest.raises(MeasureError):
        spectrum.enob_bits(tone(count, 1, 1.0), cycles, 16)


def test_spectrum_refuses_nan():
    record = tone(128, 63, 1.0)
    record[7] = math.nan
    with pytest.raises(MeasureError):
        spectrum.sinad_db(record, 63)


# ---- linearity -----------------------------------------------------------------

def ladder(first=1.0, lsb=1.0, count=15):
    return [first + index * lsb for index in range(count)]


def test_one_shifted_transition():
    levels = ladder(first=10.0, lsb=2.0)
    levels[5] += 0.5
    dnl, inl = linearity.dnl(levels), linearity.inl(levels)
    assert inl[5] == pytest.approx(0.25)
    assert dnl[4] == pytest.approx(0.25) and dnl[5] == pytest.approx(-0.25)
    assert linearity.worst(inl) == (pytest.approx(0.25), 5)


def test_endpoint_line_ignores_gain():
    levels = ladder(first=-7.0, lsb=1.3)
    assert linearity.endpoint_line(levels) == (pytest.approx(-7.0), pytest.approx(1.3))
    assert max(map(abs, linearity.inl(levels))) == pytest.approx(0.0, abs=1e-12)


def test_worst_in_both_orders():
    assert linearity.worst([0.1, -0.3, 0.2]) == (-0.3, 1)
    assert linearity.worst([0.2, -0.3, 0.1]) == (-0.3, 1)
    assert linearity.worst([0.3, -0.2]) == (0.3, 0)
    assert linearity.worst([-0.2, 0.3]) == (0.3, 1)


@pytest.mark.parametrize("levels", [[], [1.0, 2.0], [1.0, math.nan, 3.0], [3.0, 2.0, 1.0], [1.0, 1.0, 1.0]])
def test_linearity_refuses_bad_levels(levels):
    with pytest.raises(MeasureError):
        linearity.inl(levels)


# ---- codes ---------------------------------------------------------------------

def test_ramp_with_a_missing_code():
    ramp = [code for code in range(16) for _ in range(4)]
    assert codes.ramp_faults(ramp) == (0, 0, 0)
    ramp = [8 if code == 7 else code for code in ramp]
    assert codes.ramp_faults(ramp) == (1, 0, 0)


def test_ramp_reversal_and_sparkle():
    ramp = [code for code in range(16) for _ in range(4)]
    assert ramp[19] != ramp[20]
    reversed_pair = ramp[:19] + [ramp[20], ramp[19]] + ramp[21:]
    assert codes.ramp_faults(reversed_pair) == (0, 1, 0)
    ramp[30] = 12
    assert codes.ramp_faults(ramp) == (0, 1, 1)
    ramp = [code for code in range(16) for _ in range(4)]
    ramp[41] = 9
    assert codes.ramp_faults(ramp) == (0, 1, 0)


def test_ramp_too_short():
    with pytest.raises(MeasureError):
        codes.ramp_faults(list(range(10)))


def test_wrong_codes():
    assert codes.wrong_codes([0, 15, 3], [0, 15, 4]) == 1
    with pytest.raises(MeasureError):
        codes.wrong_codes([0, 15], [0, 15, 4])


def test_codes_from_waveforms_lsb_first():
    table = codes.read_table(CASES / "bits_ok.txt")
    assert list(codes.sample_codes(table, ["v(d0)", "v(d1)", "v(d2)", "v(d3)"], [0.5e-9, 1.5e-9], 1.8)) == [1, 8]


def test_bit_between_levels_fails():
    table = codes.read_table(CASES / "bits_ok.txt")
    with pytest.raises(MeasureError):
        codes.sample_codes(table, ["v(d0)", "v(d1)", "v(d2)", "v(d3)"], [2.5e-9], 1.8)


def test_sample_outside_the_run_fails():
    table = codes.read_table(CASES / "bits_ok.txt")
    with pytest.raises(MeasureError):
        codes.sample_codes(table, ["v(d0)", "v(d1)", "v(d2)", "v(d3)"], [4e-9], 1.8)


@pytest.mark.parametrize("name", ["bits_garbled.txt", "bits_short_row.txt", "no_such_file.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasureError):
        codes.read_table(CASES / name)


# ---- bisection -----------------------------------------------------------------

@pytest.mark.parametrize("truth", [[-0.3, 0.45, 1.7], [1.7, 0.45, -0.3]])
def test_bisection_finds_known_levels(truth):
    search = bisection.Bisection([level - 1.0 - 0.1 * index for index, level in enumerate(truth)],
                                 [level + 1.5 for level in truth])
    for _ in range(14):
        search.update([probe > level for probe, level in zip(search.probes(), truth)])
    assert search.levels() == pytest.approx(truth, abs=2e-4)


def test_bisection_with_a_swapped_sense_runs_to_the_edge():
    search = bisection.Bisection([-1.0], [1.0])
    for _ in range(10):
        search.update([probe < 0.2 for probe in search.probes()])
    with pytest.raises(MeasureError):
        search.levels()


def test_bisection_refuses_bad_brackets():
    with pytest.raises(MeasureError):
        bisection.Bisection([1.0], [0.5])
    with pytest.raises(MeasureError):
        bisection.Bisection([0.0, 1.0], [1.0])
    with pytest.raises(MeasureError):
        bisection.Bisection([0.0], [1.0]).update([True, False])


# ---- patterns ------------------------------------------------------------------

def test_expected_codes_at_thresholds():
    assert [patterns.expected_code(level) for level in (-8.4, -7.5, -6.5, -0.5, 0.5, 6.5, 7.5, 17.6)] == [0, 0, 1, 7, 8, 14, 15, 15]


def test_pwl_holds_each_level_across_its_edge():
    points = patterns.pwl_points([3.0, -2.0], lead_in=1)
    times, values = zip(*points)
    for edge, level in zip(patterns.sample_times(2, first=1), [3.0, -2.0]):
        window = numpy.linspace(edge - 0.4 * patterns.PERIOD, edge + 0.4 * patterns.PERIOD, 9)
        assert list(numpy.interp(window, times, values)) == [level] * 9


def test_function_ramp_steps_within_the_narrowest_allowed_code():
    ramp, _ = patterns.function_pattern()
    steps = [later - earlier for earlier, later in zip(ramp, ramp[1:])]
    assert max(steps) <= 0.5 + 1e-12
    assert ramp[0] < -7 and ramp[-1] > 7

# ---------------------------------------------------------------------------
# test_residue.py  known answers for the residue bench's bisection
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

from measure import bisection
from measure.errors import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import residue as residue_bench  # noqa: E402


def printed_run(truth):
    """The lines one residue deck prints for transitions at truth (LSB)."""
    count = len(residue_bench.THRESHOLDS)
    search = bisection.Bisection([t - residue_bench.BRACKET for t in residue_bench.THRESHOLDS],
                                 [t + residue_bench.BRACKET for t in residue_bench.THRESHOLDS])
    lines = []
    schedule = residue_bench.schedule()
    for start in range(0, len(schedule), count):
        above = [probe > level for probe, level in zip(search.probes(), truth)]
        lines += [f"above = {float(above[index]):.6e}" for _, index in schedule[start:start + count]]
        search.update(above)
    lines += [f"low{index} = {search.low[index]:.9e}" for index in range(count)]
    lines += [f"high{index} = {search.high[index]:.9e}" for index in range(count)]
    return "\n".join(lines)


RESOLUTION = 2 * residue_bench.BRACKET / 2 ** residue_bench.ROUNDS


def test_schedule_puts_a_preceding_cycle_before_every_probe():
    schedule = residue_bench.schedule()
    cycles = [cycle for cycle, _ in schedule]
    assert len(schedule) == residue_bench.ROUNDS * 15
    assert cycles[0] == residue_bench.patterns.LEAD_IN + 1
    assert all(later - earlier == 2 for earlier, later in zip(cycles, cycles[1:]))
    assert [index for _, index in schedule[:16]] == list(range(15)) + [14]


def test_control_sets_each_level_one_sample_ahead_in_alternate_sources():
    lines = residue_bench.control(8.0)
    alters = [line for line in lines if line.startswith("alter v")]
    first = residue_bench.schedule()[0][0]
    # the pause before edge j sets sample j+1, even samples in va, odd in vb
    assert alters[first - 3] == ("alter va dc = 8" if (first - 1) % 2 == 0 else "alter vb dc = 8")
    assert alters[first - 2] == ("alter va" if first % 2 == 0 else "alter vb") + " dc = $&middle0"
    assert alters[first - 1] == ("alter va dc = 8" if (first + 1) % 2 == 0 else "alter vb dc = 8")
    assert residue_bench.control(-8.0)[lines.index(alters[first - 1])] == alters[first - 1].replace("8", "-8")
    # every decision is read before the level that depends on it is set
    text = "\n".join(lines)
    assert text.index("let middle0 = (low0 + high0) / 2") < text.index("$&middle1")


def test_path_is_flat_at_the_edges_and_half_way_between():
    import math
    expression = residue_bench.path_source().split("v = ", 1)[1]
    period = residue_bench.PERIOD_NS * 1e-9
    first = residue_bench.FIRST_EDGE_NS * 1e-9

    def level(time, a, b):
        text = expression.replace("v(sa)", repr(a)).replace("v(sb)", repr(b)).replace("time", repr(time))
        text = text.replace("1n", "1e-9").replace(f"{residue_bench.PERIOD_NS:.9f}n", f"{residue_bench.PERIOD_NS:.9f}e-9")
        return eval(text, {"floor": math.floor, "cos": math.cos})
    # even segment: va to vb; odd segment: vb to va
    assert level(first + 2 * period + 1e-15, 3.0, -5.0) == pytest.approx(3.0, abs=1e-6)
    assert level(first + 2.5 * period, 3.0, -5.0) == pytest.approx(-1.0, abs=1e-6)
    assert level(first + 3 * period - 1e-15, 3.0, -5.0) == pytest.approx(-5.0, abs=1e-6)
    assert level(first + 3 * period + 1e-15, 3.0, -5.0) == pytest.approx(-5.0, abs=1e-6)
    assert level(first + 3.25 * period, 3.0, -5.0) == pytest.approx(-5.0 + 8 * (1 - math.cos(math.pi / 4)) / 2, abs=1e-6)


def test_residue_of_a_lagging_converter_reads_positive():
    # a lag of 0.2 LSB towards the sample before, and 0.05 LSB on transition 3 alone
    truth_high = [t - 0.2 - (0.05 if index == 3 else 0) for index, t in enumerate(residue_bench.THRESHOLDS)]
    truth_low = [t + 0.2 for t in residue_bench.THRESHOLDS]
    found = residue_bench.figures({"after_high": printed_run(truth_high), "after_low": printed_run(truth_low)})
    assert found["residue_7_lsb"] == pytest.approx(0.4, abs=RESOLUTION)
    assert found["residue_3_lsb"] == pytest.approx(0.45, abs=RESOLUTION)
    assert found["residue_worst_transition"] == 3
    assert found["residue_max_lsb"] == pytest.approx(0.45, abs=RESOLUTION)
    assert found["transition_0_after_high_lsb"] == pytest.approx(-7.2, abs=RESOLUTION)
    assert found["residue_spread_lsb"] == pytest.approx(0.05, abs=2 * RESOLUTION)


def test_worst_residue_is_the_largest_magnitude_in_either_order():
    base = [float(t) for t in residue_bench.THRESHOLDS]
    for first, second in ((2, 9), (9, 2)):
        shifted = list(base)
        shifted[first] += 0.3
        shifted[second] -= 0.5
        found = residue_bench.figures({"after_high": printed_run(base), "after_low": printed_run(shifted)})
        assert found["residue_worst_transition"] == second
        assert found["residue_max_lsb"] == pytest.approx(0.5, abs=RESOLUTION)
        assert found[f"residue_{second}_lsb"] == pytest.approx(-0.5, abs=RESOLUTION)


def test_residues_refuse_unequal_lists():
    assert bisection.residues([1.0, 2.0], [1.5, 1.0]) == [0.5, -1.0]
    with pytest.raises(MeasureError):
        bisection.residues([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        bisection.residues([], [])


def test_a_garbled_short_or_pinned_run_fails():
    base = [float(t) for t in residue_bench.THRESHOLDS]
    good = printed_run(base)
    with pytest.raises(MeasureError):
        residue_bench.replay(good.replace("above = 1", "above = x", 1))
    with pytest.raises(MeasureError):
        residue_bench.replay(good.split("\n", 1)[1])
    with pytest.raises(MeasureError):
        residue_bench.replay(good.replace("low4 = ", "low4 = 9", 1))
    with pytest.raises(MeasureError):
        residue_bench.replay("")
    pinned = list(base)
    pinned[5] += 2 * residue_bench.BRACKET
    with pytest.raises(MeasureError):
        residue_bench.replay(printed_run(pinned))
    with pytest.raises(KeyError):
        residue_bench.figures({"after_high": good})

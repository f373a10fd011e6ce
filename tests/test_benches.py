# ---------------------------------------------------------------------------
# test_benches.py  known answers for the bisection benches' arithmetic
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

from measure import bisection, simulate, tapmap
from measure.errors import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import linearity as linearity_bench  # noqa: E402
import thresholds as thresholds_bench  # noqa: E402

STEP = 0.02
GAIN = 0.95


# ---- thresholds: taps plus offsets -----------------------------------------------

def operating_points(shift=None):
    """Log text of two operating points of ideal taps, V_d = 0 and V_d = 20 mV."""
    lines = []
    for vd in (0.0, 0.02):
        for branch, sign in (("p", 1), ("n", -1)):
            for k in range(8):
                level = 0.9 + k * STEP + sign * GAIN * vd / 2 + (shift or {}).get(f"{branch}{k}", 0.0)
                lines.append(f"v({branch}{k}) = {level:.9e}")
        lines += [f"v(inp) = {0.2 + vd / 2:.9e}", f"v(inn) = {0.2 - vd / 2:.9e}"]
    return lines


def with_offsets(lines, offsets):
    return "\n".join(lines + [f"offset{index} = {value:.9e}" for index, value in enumerate(offsets)])


def test_ideal_taps_give_ideal_thresholds():
    found = thresholds_bench.thresholds(with_offsets(operating_points(), [0.0] * 15))
    assert found == pytest.approx([t * 2 * STEP / (2 * GAIN) for t in range(-7, 8)], abs=1e-9)


def test_offset_raises_its_threshold():
    offsets = [0.0] * 15
    offsets[10] = 0.0019
    found = thresholds_bench.thresholds(with_offsets(operating_points(), offsets))
    ideal = 3 * 2 * STEP / (2 * GAIN)
    assert found[10] == pytest.approx(ideal + 0.0019 / (2 * GAIN), abs=1e-9)
    assert found[9] == pytest.approx(2 * 2 * STEP / (2 * GAIN), abs=1e-9)


def test_a_high_p_tap_lowers_the_thresholds_that_use_it():
    found = thresholds_bench.thresholds(with_offsets(operating_points({"p7": 0.001}), [0.0] * 15))
    assert found[0] == pytest.approx(-7 * STEP / GAIN - 2 * 0.001 / (2 * GAIN), abs=1e-9)
    assert found[1] == pytest.approx(-6 * STEP / GAIN - 0.001 / (2 * GAIN), abs=1e-9)
    assert found[2] == pytest.approx(-5 * STEP / GAIN, abs=1e-9)


def test_thresholds_refuse_missing_and_pinned_offsets():
    with pytest.raises(MeasureError):
        thresholds_bench.thresholds(with_offsets(operating_points(), [0.0] * 14))
    pinned = [0.0] * 15
    pinned[3] = thresholds_bench.BRACKET * (1 - 1 / 2 ** thresholds_bench.ROUNDS)
    with pytest.raises(MeasureError):
        thresholds_bench.thresholds(with_offsets(operating_points(), pinned))
    with pytest.raises(MeasureError):
        thresholds_bench.thresholds("\n".join(operating_points()[:20]))
    one_input = [line for line in operating_points() if not line.startswith(("v(inp) = 2.1", "v(inn) = 1.9"))]
    with pytest.raises(MeasureError):
        thresholds_bench.thresholds(with_offsets(one_input, [0.0] * 15))


def test_tap_map_sums_to_fourteen():
    for t in range(-7, 8):
        a, b, c, d = tapmap.bank_map()[t]
        assert (b - a, d - c, a + b + c + d) == (t, t, 14)


# ---- linearity: decisions replayed -----------------------------------------------

def printed_run(truth):
    """The lines a linearity run prints for converter transitions at truth (LSB)."""
    count = len(linearity_bench.THRESHOLDS)
    search = bisection.Bisection([t - linearity_bench.BRACKET for t in linearity_bench.THRESHOLDS],
                                 [t + linearity_bench.BRACKET for t in linearity_bench.THRESHOLDS])
    lines = []
    schedule = linearity_bench.schedule()
    for start in range(0, len(schedule), count):
        above = [probe > level for probe, level in zip(search.probes(), truth)]
        lines += [f"above = {float(above[index]):.6e}" for _, index in schedule[start:start + count]]
        search.update(above)
    lines += [f"low{index} = {search.low[index]:.9e}" for index in range(count)]
    lines += [f"high{index} = {search.high[index]:.9e}" for index in range(count)]
    return lines


def test_replay_recovers_known_transitions():
    truth = [t + 0.3 * ((t * 7) % 3 - 1) for t in linearity_bench.THRESHOLDS]
    levels = linearity_bench.replay("\n".join(printed_run(truth)))
    resolution = 2 * linearity_bench.BRACKET / 2 ** linearity_bench.ROUNDS
    assert levels == pytest.approx(truth, abs=resolution)


def test_replay_refuses_a_disagreeing_bracket_and_a_short_run():
    lines = printed_run([float(t) + 0.1 for t in linearity_bench.THRESHOLDS])
    bent = [f"low4 = {float(line.split()[-1]) + 0.5:.9e}" if line.startswith("low4 = ") else line for line in lines]
    with pytest.raises(MeasureError):
        linearity_bench.replay("\n".join(bent))
    garbled = [line.replace("above = ", "above = x") if line.startswith("above = ") else line for line in lines]
    with pytest.raises(MeasureError):
        linearity_bench.replay("\n".join(garbled))
    with pytest.raises(MeasureError):
        linearity_bench.replay("\n".join(lines[1:]))


def test_schedule_goes_up_and_down():
    schedule = linearity_bench.schedule()
    assert len(schedule) == linearity_bench.ROUNDS * 15
    assert [index for _, index in schedule[:31]] == list(range(15)) + list(range(14, -1, -1)) + [0]
    steps = [abs(later - earlier) for (_, earlier), (_, later) in zip(schedule, schedule[1:])]
    assert max(steps) == 1
    assert [cycle for cycle, _ in schedule] == list(range(linearity_bench.patterns.LEAD_IN, linearity_bench.patterns.LEAD_IN + len(schedule)))


# ---- ngspice runs ----------------------------------------------------------------

def test_a_failing_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        simulate.run_deck(tmp_path, "broken", "* broken\nr1 a 0 1k\n.control\nlet x = nosuchvector\nprint x\n.endc\n.end\n")


def test_a_good_deck_returns_its_log(tmp_path):
    log = simulate.run_deck(tmp_path, "divider", "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    assert "v(b) = 5.0" in log


# ---- tap map: one source -----------------------------------------------------------

def refnet_bench_lists():
    text = (Path(__file__).resolve().parents[1] / "benches" / "refnet.sp").read_text()
    lists = {}
    for name in ("tap_a", "tap_b", "tap_c", "tap_d"):
        found = re.search(rf"(?m)^set {name}\s*=\s*\(([^)]*)\)", text)
        assert found, f"benches/refnet.sp has no list {name}"
        lists[name] = [int(value) for value in found[1].split()]
    return lists


def test_refnet_bench_uses_the_bank_tap_map():
    bank = tapmap.bank_map()
    lists = refnet_bench_lists()
    for position, t in enumerate(range(-7, 8)):
        assert tuple(lists[name][position] for name in ("tap_a", "tap_b", "tap_c", "tap_d")) == bank[t], t


def test_bank_map_refuses_a_missing_or_miswired_comparator():
    text = (Path(__file__).resolve().parents[1] / "cells" / "bank.spice").read_text()
    with pytest.raises(MeasureError):
        tapmap.read_bank("\n".join(line for line in text.splitlines() if not line.startswith("xcmp_p3 ")))
    with pytest.raises(MeasureError):
        tapmap.read_bank(text.replace("xcmp_p3 p2 n5", "xcmp_p3 n5 p2"))
    with pytest.raises(MeasureError):
        tapmap.read_bank(text + "\nxcmp_p3 p2 n5 p2 n5 clki vbn q10 vdd vss comparator\n")
    with pytest.raises(MeasureError):
        tapmap.bank_map("/nonexistent/bank.spice")


def test_bank_map_reads_swapped_taps():
    text = (Path(__file__).resolve().parents[1] / "cells" / "bank.spice").read_text()
    swapped = tapmap.read_bank(text.replace("xcmp_p3 p2 n5 p2 n5", "xcmp_p3 p5 n2 p5 n2"))
    assert swapped[3] == (5, 2, 5, 2)
    assert tapmap.bank_map()[3] == (2, 5, 2, 5)


# ---- refnet bench: the source-half copy follows the cell ----------------------------

def device_sizes(text, instance):
    found = re.search(rf"(?mi)^{instance}\s[^\n]*(?:\n\+[^\n]*)*", text)
    assert found, f"no instance {instance}"
    return dict(re.findall(r"(\w+)=([\d.eE+-]+)", found[0]))


def test_refnet_bench_half_copy_has_the_cell_size():
    root = Path(__file__).resolve().parents[1]
    cell = (root / "cells" / "refnet.spice").read_text()
    bench = (root / "benches" / "refnet.sp").read_text()
    copy = device_sizes(bench, "xhalf")
    for branch in "pn":
        for k in range(8):
            for half in "ab":
                assert device_sizes(cell, f"xsource_{branch}{k}{half}") == copy, f"{branch}{k}{half}"


def test_device_sizes_reads_continuation_lines():
    text = "xsource_p0a p0 vbp vdd vdd sky130_fd_pr__pfet_01v8\n+ w=164 l=1.2 nf=24\n* note\nxother a b c"
    assert device_sizes(text, "xsource_p0a") == {"w": "164", "l": "1.2", "nf": "24"}


def test_clock_bias_bench_devices_follow_the_cells():
    root = Path(__file__).resolve().parents[1]
    bench = (root / "benches" / "clock_bias.sp").read_text()
    preamp = (root / "cells" / "preamp.spice").read_text()
    refnet = (root / "cells" / "refnet.spice").read_text()
    assert device_sizes(bench, r"xtail\s+tail_drain") == device_sizes(preamp, "xtail1")
    assert device_sizes(bench, "xsource") == device_sizes(refnet, "xsource_p0a")

# ---------------------------------------------------------------------------
# test_model.py  the real-number model on parameters with known answers
# ---------------------------------------------------------------------------
import cmath
import math

import pytest

from measure import bisection, blockruns, modelrun, patterns, spectrum, tapmap
from measure.errors import MeasureError

GAIN = 0.95
STEP = 0.0475      # tap step, volts: LSB = STEP / GAIN = 50 mV
LSB = STEP / GAIN
LEVEL = 0.70       # tap 0 at the pin's 0 V


def ideal_refnet(pole=1e9, points=41, span=0.6, feed=0.0):
    """Straight-line taps: tap k = GAIN * pin + LEVEL + k STEP on its own pin."""
    pins = [blockruns.VCM - span / 2 + span * index / (points - 1) for index in range(points)]
    taps = {tap: (pins, [GAIN * pin + LEVEL + int(tap[1]) * STEP for pin in pins]) for tap in blockruns.TAPS}
    return {"lsb": LSB, "taps": taps, "poles": {tap: pole for tap in blockruns.TAPS},
            "feeds": {tap: feed for tap in blockruns.TAPS}}


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return modelrun.build(tmp_path_factory.mktemp("model"))


def params(program, offsets=None, refnet=None, name="params.txt"):
    bank = tapmap.bank_map()
    found = {t: 0.0 for t in bank}
    found.update(offsets or {})
    return blockruns.write_params(program.parent / name, "tt", 800, refnet or ideal_refnet(), found, bank)


def bisect(program, path, rounds=12):
    """The model's transitions on the converter's schedule, 12 rounds from +-2 LSB (0.001 LSB)."""
    return modelrun.bisect_on_schedule(program, path, LSB, bisection.converter_schedule(15, rounds), 2.0)


def test_transitions_follow_taps_and_offsets(program):
    # comparator +3 fires when 2 GAIN v - 2 STEP 3 + offset > 0: an offset of -STEP moves it up half an LSB
    levels = bisect(program, params(program, {3: -STEP}))
    expected = [t + (0.5 if t == 3 else 0.0) for t in range(-7, 8)]
    assert levels == pytest.approx(expected, abs=2e-3)


def test_a_high_p_tap_lowers_the_thresholds_that_use_it(program):
    refnet = ideal_refnet()
    pins, levels = refnet["taps"]["p7"]
    refnet["taps"]["p7"] = (pins, [level + 0.25 * STEP for level in levels])
    found = bisect(program, params(program, refnet=refnet, name="p7.txt"))
    # t = -7 uses p7 twice, t = -6 once, each half of the sum over 2 GAIN
    assert found[0] == pytest.approx(-7 - 0.25, abs=2e-3)
    assert found[1] == pytest.approx(-6 - 0.125, abs=2e-3)
    assert found[2] == pytest.approx(-5, abs=2e-3)


def test_a_slow_tap_moves_only_the_transitions_that_use_it(program):
    # one probe a cycle leaves a 50 MHz pole's residue on p3 (comparators 0, +1, +2);
    # every other tap settles within the cycle
    refnet = ideal_refnet()
    refnet["poles"]["p3"] = 50e6
    found = bisect(program, params(program, refnet=refnet, name="slow_p3.txt"))
    moved = [index for index, level in enumerate(found) if abs(level - (index - 7)) > 2e-3]
    assert moved and set(moved) <= {7, 8, 9}


def test_full_feed_through_passes_a_step_at_once(program):
    # feed 1 makes H(s) = 1 whatever the pole: ideal levels; feed 0 on the same
    # 50 MHz poles leaves a residue that moves them
    slow = ideal_refnet(pole=50e6, feed=1.0)
    assert bisect(program, params(program, refnet=slow, name="feed1.txt"), rounds=8) == pytest.approx(
        list(range(-7, 8)), abs=2 * 2.0 / 2 ** 8)
    slow = ideal_refnet(pole=50e6, feed=0.0)
    found = bisect(program, params(program, refnet=slow, name="feed0.txt"), rounds=8)
    assert max(abs(level - t) for level, t in zip(found, range(-7, 8))) > 0.1


def test_a_schedule_of_broken_rounds_fails(program):
    schedule = bisection.converter_schedule(15, 2)
    with pytest.raises(MeasureError):
        modelrun.bisect_on_schedule(program, params(program), LSB, schedule[:-1], 2.0)
    with pytest.raises(MeasureError):
        modelrun.bisect_on_schedule(program, params(program), LSB, schedule[:14] + schedule[:1] + schedule[15:], 2.0)


def test_codes_come_at_their_samples(program):
    levels = [-8.5, -3.5, 0.5, 6.5, -0.5, 7.5, 2.5, -6.5]
    codes = modelrun.run(program, params(program), modelrun.levels_stimulus([level * LSB for level in levels]), "steps")
    assert codes == [patterns.expected_code(level) for level in levels]


def test_ideal_sine_reads_four_bits(program):
    codes = modelrun.run(program, params(program), modelrun.sine_stimulus(1024, 8 * LSB * 10 ** (-1 / 20), 300e6 * 511 / 1024, 0.3), "sine")
    assert 3.85 < spectrum.enob_bits(codes, 511, 16) < 3.97


def test_a_slow_pole_lowers_enob(program):
    refnet = ideal_refnet()
    refnet["poles"]["p3"] = 100e6
    codes = modelrun.run(program, params(program, refnet=refnet, name="slow.txt"),
                         modelrun.sine_stimulus(1024, 8 * LSB * 10 ** (-1 / 20), 300e6 * 511 / 1024, 0.3), "slow")
    assert spectrum.enob_bits(codes, 511, 16) < 3.7


@pytest.mark.parametrize("garble", [lambda text: text.replace("tap p3", "tap p4", 1),
                                    lambda text: text.replace("comparator 2 ", "comparator 9 ", 1),
                                    lambda text: text.rsplit("end", 1)[0],
                                    lambda text: text.replace("points 41", "points 40x", 1),
                                    lambda text: text.replace(" 0.000000\n", " -2.0\n", 1),
                                    lambda text: text.replace("parameters 2", "parameters 1", 1),
                                    lambda text: ""])
def test_a_garbled_parameter_file_fails(program, garble):
    path = params(program)
    path.write_text(garble(path.read_text()))
    with pytest.raises(MeasureError):
        modelrun.run(program, path, modelrun.levels_stimulus([0.0]), "garbled")


def test_a_missing_parameter_file_fails(program):
    with pytest.raises(MeasureError):
        modelrun.run(program, program.parent / "nothing.txt", modelrun.levels_stimulus([0.0]), "missing")


# ---- block-run read-back ----------------------------------------------------------

def refnet_log(skip=None):
    lines = ["lsb_v = 5.0e-02", f"sweep_points = {blockruns.SWEEP_STEPS + 1}"]
    return "\n".join(line for line in lines if not (skip and line.startswith(skip)))


def response(pole, feed, points_decade=20):
    """(frequencies, H) of (1 + s feed tau) / (1 + s tau) times a DC gain of 0.95."""
    tau = 1 / (2 * math.pi * pole)
    frequencies = [1e6 * 10 ** (index / points_decade) for index in range(5 * points_decade + 1)]
    return frequencies, [GAIN * (1 + 2j * math.pi * f * feed * tau) / (1 + 2j * math.pi * f * tau) for f in frequencies]


def write_responses(folder, pole=5e8, feed=0.2):
    for tap in blockruns.TAPS:
        frequencies, values = response(pole, feed)
        rows = [" frequency response_x response_x"] + [f"{f:.9e} {h.real:.9e} {h.imag:.9e}" for f, h in zip(frequencies, values)]
        (folder / f"ac_{tap}.txt").write_text("\n".join(rows) + "\n")
    return folder


def refnet_table():
    count = blockruns.SWEEP_STEPS + 1
    vd = [-0.6 + 1.2 * index / (count - 1) for index in range(count)]
    table = {"v(inp)": [0.2 + v / 2 for v in vd], "v(inn)": [0.2 - v / 2 for v in vd]}
    for tap in blockruns.TAPS:
        pin = table["v(inp)" if tap[0] == "p" else "v(inn)"]
        table[f"v({tap})"] = [GAIN * x + LEVEL + int(tap[1]) * STEP for x in pin]
    return table


def test_refnet_read_back(tmp_path):
    refnet = blockruns.read_refnet(refnet_log(), refnet_table(), write_responses(tmp_path))
    assert refnet["lsb"] == 0.05
    assert refnet["poles"]["p0"] == pytest.approx(5e8, rel=1e-3) and refnet["feeds"]["n7"] == pytest.approx(0.2, abs=1e-3)
    pins, levels = refnet["taps"]["n3"]
    assert pins == sorted(pins) and levels[0] == pytest.approx(GAIN * pins[0] + LEVEL + 3 * STEP)
    assert blockruns.tap_levels(refnet, 0.1)["p2"] == pytest.approx(GAIN * 0.25 + LEVEL + 2 * STEP)


@pytest.mark.parametrize("skip", ["lsb_v", "sweep_points"])
def test_refnet_read_back_refuses_a_missing_figure(tmp_path, skip):
    with pytest.raises(MeasureError):
        blockruns.read_refnet(refnet_log(skip), refnet_table(), write_responses(tmp_path))


def test_refnet_read_back_refuses_a_missing_tap_or_response(tmp_path):
    table = refnet_table()
    del table["v(p4)"]
    with pytest.raises(MeasureError):
        blockruns.read_refnet(refnet_log(), table, write_responses(tmp_path))
    (tmp_path / "ac_n2.txt").unlink()
    with pytest.raises(MeasureError):
        blockruns.read_refnet(refnet_log(), refnet_table(), tmp_path)


# ---- pole and feed-through fit -----------------------------------------------------

@pytest.mark.parametrize("pole, feed", [(4e8, 0.15), (2.5e8, 0.0), (9e8, 0.6), (3e8, -0.06)])
def test_fit_recovers_pole_and_feed_through(pole, feed):
    found_pole, found_feed = blockruns.fit_pole_zero(*response(pole, feed))
    assert found_pole == pytest.approx(pole, rel=1e-3)
    assert found_feed == pytest.approx(feed, abs=1e-3)


def test_fit_refuses_garbled_responses(tmp_path):
    frequencies, values = response(4e8, 0.1)
    with pytest.raises(MeasureError):
        blockruns.fit_pole_zero(frequencies, values[:-1])
    with pytest.raises(MeasureError):
        blockruns.fit_pole_zero(frequencies, values[:5] + [complex(math.nan, 0)] + values[6:])
    with pytest.raises(MeasureError):
        blockruns.fit_pole_zero(frequencies[:3], [GAIN, 0.1 * GAIN, 0.01 * GAIN])
    # a response that rises with frequency has no positive pole
    with pytest.raises(MeasureError):
        blockruns.fit_pole_zero(frequencies, [1 / value * GAIN * GAIN for value in values])
    path = tmp_path / "ac_p0.txt"
    path.write_text(" frequency h h\n1e6 0.9 0.0\n2e6 0.9\n3e6 0.9 0.0\n")
    with pytest.raises(MeasureError):
        blockruns.read_response(path)
    path.write_text(" frequency h h\n1e6 0.9 0.0\n3e6 0.9 0.0\n2e6 0.9 0.0\n4e6 0.9 0.0\n")
    with pytest.raises(MeasureError):
        blockruns.read_response(path)
    with pytest.raises(MeasureError):
        blockruns.read_response(tmp_path / "none.txt")


def test_offsets_read_back_and_sign():
    levels = {t: (1.0, 1.0, 1.0, 1.0) for t in range(-7, 8)}
    flips = {index: 0.0 for index in range(15)}
    flips[10] = 0.002          # comparator +3 needs 2 mV more of the sum: offset -2 mV
    text = "\n".join(f"flip{index} = {value:.6e}" for index, value in flips.items())
    offsets = blockruns.read_offsets(text, levels)
    assert offsets[3] == pytest.approx(-0.002) and offsets[2] == 0.0
    pinned = text.replace("flip4 = 0.000000e+00", f"flip4 = {blockruns.BRACKET * 0.999:.6e}")
    with pytest.raises(MeasureError):
        blockruns.read_offsets(pinned, levels)
    with pytest.raises(MeasureError):
        blockruns.read_offsets(text.replace("flip14", "flop14"), levels)


def test_decision_levels_are_balanced_whatever_the_taps():
    refnet = ideal_refnet()
    pins, levels = refnet["taps"]["p5"]
    refnet["taps"]["p5"] = (pins, [level - STEP for level in levels])     # a chain one unit short
    bank = tapmap.bank_map()
    for t, (a0, b0, c0, d0) in blockruns.decision_levels(refnet, bank).items():
        assert (a0 - b0) + (c0 - d0) == pytest.approx(0.0, abs=1e-12)
    a0, b0, c0, d0 = blockruns.decision_levels(refnet, bank)[-3]
    assert a0 == pytest.approx(c0) and (a0 + b0) / 2 == pytest.approx(GAIN * blockruns.VCM + LEVEL + 3.5 * STEP - STEP / 2, abs=1e-9)

# ---------------------------------------------------------------------------
# test_model.py  the real-number model on parameters with known answers
# ---------------------------------------------------------------------------
import cmath
import math
import subprocess
from pathlib import Path

import numpy
import pytest

from measure import bisection, blockruns, modelrun, patterns, spectrum, tapmap
from measure.errors import MeasureError

ROOT = Path(__file__).resolve().parents[1]
GAIN = 0.95
STEP = 0.0475      # tap step, volts: LSB = STEP / GAIN = 50 mV
LSB = STEP / GAIN
LEVEL = 0.70       # tap 0 at the pin's 0 V


def tau_of(pole_hz):
    return 1 / (2 * math.pi * pole_hz)


def ideal_refnet(pole=1e9, points=41, span=0.6, second=None, feed=0.0, delay=0.0):
    """Straight-line taps: tap k = GAIN * pin + LEVEL + k STEP on its own pin;
    every tap a pole at POLE Hz, a second at SECOND Hz (none by default), a zero
    that passes FEED of a step at once, and DELAY s."""
    pins = [blockruns.VCM - span / 2 + span * index / (points - 1) for index in range(points)]
    taps = {tap: (pins, [GAIN * pin + LEVEL + int(tap[1]) * STEP for pin in pins]) for tap in blockruns.TAPS}
    response = (tau_of(pole), tau_of(second) if second else 0.0, feed * tau_of(pole), delay)
    return {"lsb": LSB, "taps": taps, "poles": {tap: response for tap in blockruns.TAPS}}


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
    refnet["poles"]["p3"] = (tau_of(50e6), 0.0, 0.0, 0.0)
    found = bisect(program, params(program, refnet=refnet, name="slow_p3.txt"))
    moved = [index for index, level in enumerate(found) if abs(level - (index - 7)) > 2e-3]
    assert moved and set(moved) <= {7, 8, 9}


def test_a_second_pole_or_a_delay_moves_the_levels_of_a_slow_tap(program):
    # 250 MHz taps leave 6 % of the last probe's step at each decision (half a
    # period after it); a 1 GHz second pole and a 150 ps delay each add to it
    found = {}
    for name, refnet in (("one", ideal_refnet(pole=250e6)), ("two", ideal_refnet(pole=250e6, second=1e9)),
                         ("delay", ideal_refnet(pole=250e6, delay=150e-12))):
        levels = bisect(program, params(program, refnet=refnet, name=f"{name}.txt"), rounds=9)
        found[name] = max(abs(level - t) for level, t in zip(levels, range(-7, 8)))
    assert 0.02 < found["one"] < found["two"] - 0.03 and found["one"] < found["delay"] - 0.03
    assert bisect(program, params(program, refnet=ideal_refnet(pole=5e9, second=2e10, delay=20e-12),
                                  name="fast.txt"), rounds=9) == pytest.approx(list(range(-7, 8)), abs=2 * 4.0 / 2 ** 9)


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
    refnet["poles"]["p3"] = (tau_of(100e6), 0.0, 0.0, 0.0)
    codes = modelrun.run(program, params(program, refnet=refnet, name="slow.txt"),
                         modelrun.sine_stimulus(1024, 8 * LSB * 10 ** (-1 / 20), 300e6 * 511 / 1024, 0.3), "slow")
    assert spectrum.enob_bits(codes, 511, 16) < 3.7


@pytest.mark.parametrize("garble", [lambda text: text.replace("tap p3", "tap p4", 1),
                                    lambda text: text.replace("comparator 2 ", "comparator 9 ", 1),
                                    lambda text: text.rsplit("end", 1)[0],
                                    lambda text: text.replace("points 41", "points 40x", 1),
                                    lambda text: text.replace("tap p2 1.591549e-10", "tap p2 -1.6e-10", 1),
                                    lambda text: text.replace("tap n2 1.591549e-10 0.000000e+00", "tap n2 1.591549e-10 2e-10", 1),
                                    lambda text: text.replace("tap n3 1.591549e-10 0.000000e+00 0.000000e+00",
                                                              "tap n3 1.591549e-10 0.000000e+00 1.6e-10", 1),
                                    lambda text: text.replace("tap n5 1.591549e-10 0.000000e+00 0.000000e+00 0.000000e+00",
                                                              "tap n5 1.591549e-10 0.000000e+00 0.000000e+00 -1e-12", 1),
                                    lambda text: text.replace("tap p6 1.591549e-10 0.000000e+00 0.000000e+00 0.000000e+00",
                                                              "tap p6 1.591549e-10 0.000000e+00 0.000000e+00", 1),
                                    lambda text: text.replace("parameters 3", "parameters 2", 1),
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


def response(pole, second=None, delay=0.0, feed=0.0, points_decade=20):
    """(frequencies, H) of (1 + s feed tau_1) e^(-s delay) / ((1 + s tau_1)(1 + s tau_2)) times a DC gain of 0.95."""
    tau_1, tau_2 = tau_of(pole), tau_of(second) if second else 0.0
    frequencies = [1e6 * 10 ** (index / points_decade) for index in range(5 * points_decade + 1)]
    return frequencies, [GAIN * (1 + 2j * math.pi * f * feed * tau_1) * cmath.exp(-2j * math.pi * f * delay)
                         / ((1 + 2j * math.pi * f * tau_1) * (1 + 2j * math.pi * f * tau_2)) for f in frequencies]


def write_responses(folder, pole=5e8, second=1.5e9, delay=0.0, feed=0.4):
    for tap in blockruns.TAPS:
        frequencies, values = response(pole, second, delay, feed)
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
    assert refnet["poles"]["p0"] == pytest.approx((tau_of(5e8), tau_of(1.5e9), 0.4 * tau_of(5e8), 0.0), rel=1e-3, abs=1e-14)
    assert refnet["poles"]["n7"] == refnet["poles"]["p0"]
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


# ---- two poles and a delay: fit, and the model's step ----------------------------

PERIOD = 1 / 300e6


@pytest.mark.parametrize("pole, second, delay, feed", [(4e8, None, 0.0, 0.0),          # one pole
                                                       (2.63e8, None, 150e-12, 0.0),   # a pole and a delay
                                                       (2.63e8, 1e9, 0.0, 0.0),        # two poles
                                                       (2.63e8, 1e9, 60e-12, 0.0),     # two poles and a delay
                                                       (9e8, 1.2e9, 0.0, 0.0),         # two poles near each other
                                                       (6.5e8, None, 0.0, 0.4),        # a pole and a feed-through
                                                       (4e8, 1.6e9, 0.0, 0.4)])        # two poles and a feed-through
def test_fit_recovers_poles_zero_and_delay(pole, second, delay, feed):
    tau_1, tau_2, tau_z, found_delay = blockruns.fit_tap(*response(pole, second, delay, feed))
    assert tau_1 == pytest.approx(tau_of(pole), rel=1e-3)
    assert tau_2 == pytest.approx(tau_of(second) if second else 0.0, rel=1e-3, abs=1e-14)
    assert tau_z == pytest.approx(feed * tau_of(pole), rel=1e-3, abs=1e-14)
    assert found_delay == pytest.approx(delay, abs=0.5e-12)


def test_fit_takes_the_simplest_form_that_holds():
    # a 0.2 ps delay on a 400 MHz pole moves the response by under 0.1 % of its
    # gain: one pole; a 1 GHz second pole is kept as a pole, not read as a delay
    assert blockruns.fit_tap(*response(4e8, None, 0.2e-12)) == pytest.approx((tau_of(4e8), 0.0, 0.0, 0.0), rel=0.02, abs=1e-14)
    tau_1, tau_2, tau_z, delay = blockruns.fit_tap(*response(2.63e8, 1e9))
    assert tau_2 == pytest.approx(tau_of(1e9), rel=1e-3) and tau_z == 0.0 and delay == 0.0


def test_fit_takes_a_richer_form_where_the_simplest_misses():
    # a 500 ps pole with a 40 ps delay and a 6 % ripple that no form follows:
    # one pole misses by 0.057 of the gain, a pole and a delay by 0.030, which
    # is not half; the pole and its delay are kept rather than a failed fit
    frequencies = numpy.logspace(6, 11, 101)
    s = 2j * math.pi * frequencies
    response = 1 / (1 + s * 0.5e-9) * numpy.exp(-s * 40e-12) * (1 + 0.06 * numpy.sin(frequencies / 1.5e8))
    tau_1, tau_2, tau_z, delay = blockruns.fit_tap(list(frequencies), [complex(value) for value in response])
    assert tau_1 == pytest.approx(0.5e-9, rel=0.05)
    assert tau_2 == 0.0 and tau_z == 0.0
    assert 30e-12 < delay < 60e-12


def exact_residue(tau_1, tau_2, delay, t, tau_z=0.0):
    """The share of a unit step not yet reached at t after it, of
    (1 + s tau_z) e^(-s delay) / ((1 + s tau_1)(1 + s tau_2)), by partial fractions."""
    t = t - delay
    if t <= 0:
        return 1.0
    if tau_2 == 0:
        return (1 - tau_z / tau_1) * math.exp(-t / tau_1)
    if tau_2 == tau_1:
        return (1 + (1 - tau_z / tau_1) * t / tau_1) * math.exp(-t / tau_1)
    return ((tau_1 - tau_z) * math.exp(-t / tau_1) + (tau_z - tau_2) * math.exp(-t / tau_2)) / (tau_1 - tau_2)


def model_residues(program, path, step, name):
    """{tap index: (residue at T/2, residue at T)} of the model's taps after an input step of STEP volts."""
    folder = program.parent
    bench = folder / "tap_step.vvp"
    if not bench.exists():
        built = subprocess.run([modelrun.IVERILOG, "-g2012", "-o", str(bench), str(ROOT / "model/adc_model.sv"),
                                str(ROOT / "tests/model/tap_step_tb.sv"), str(ROOT / "rtl/encoder.sv")], capture_output=True, text=True)
        assert built.returncode == 0, built.stdout + built.stderr
    done = subprocess.run([modelrun.VVP, "-n", str(bench), f"+params={path}", f"+from={-step / 2}", f"+to={step / 2}",
                           f"+vcm={blockruns.VCM}"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and "fatal" not in done.stdout.lower(), done.stdout
    seen = {}
    for line in done.stdout.splitlines():
        if line.startswith("tap "):
            _, k, after, volts = line.split()
            seen[(int(k), round(float(after)))] = float(volts)
    half, whole = round(PERIOD * 1e12 / 2), round(PERIOD * 1e12)
    assert len(seen) == 48, done.stdout
    found = {}
    for k in range(16):
        # the taps' own pin moves by step / 2 (p up, n down) and each tap by GAIN of it
        final = seen[(k, 0)] + (1 if k < 8 else -1) * GAIN * step / 2
        found[k] = tuple((seen[(k, after)] - final) / (seen[(k, 0)] - final) for after in (half, whole))
    return found


@pytest.mark.parametrize("second, delay, feed", [(1e9, 0.0, 0.0), (None, 150e-12, 0.0), (1e9, 60e-12, 0.0),
                                                 (None, 0.0, 0.3), (1e9, 0.0, 0.3), (2.63e8, 0.0, 0.0)])
def test_model_step_matches_the_fitted_response(program, second, delay, feed):
    # 263 MHz with a 1 GHz second pole, a 150 ps delay, both, a feed-through
    # zero or two equal poles: the response is fitted, the model takes the fit,
    # and its taps' residue half a period and a period after a step is the
    # exact one within 5 %
    fitted = blockruns.fit_tap(*response(2.63e8, second, delay, feed))
    refnet = ideal_refnet()
    refnet["poles"] = {tap: fitted for tap in blockruns.TAPS}
    found = model_residues(program, params(program, refnet=refnet, name=f"step_{second}_{delay}_{feed}.txt"), 4 * LSB, "step")
    exact = [exact_residue(tau_of(2.63e8), tau_of(second) if second else 0.0, delay, t, feed * tau_of(2.63e8))
             for t in (PERIOD / 2, PERIOD)]
    for k in range(16):
        assert found[k][0] == pytest.approx(exact[0], rel=0.05)
        assert found[k][1] == pytest.approx(exact[1], rel=0.05)


def test_one_pole_would_miss_the_two_pole_step(program):
    # the 263 MHz pole alone, with the 1 GHz pole left out, reads the residue
    # a period after the step more than 20 % low: the step bench tells them apart
    exact = [exact_residue(tau_of(2.63e8), tau_of(1e9), 0.0, t) for t in (PERIOD / 2, PERIOD)]
    one_pole = [exact_residue(tau_of(2.63e8), 0.0, 0.0, t) for t in (PERIOD / 2, PERIOD)]
    refnet = ideal_refnet(pole=2.63e8)
    found = model_residues(program, params(program, refnet=refnet, name="step_one.txt"), 4 * LSB, "step_one")
    assert found[3][0] == pytest.approx(one_pole[0], rel=1e-3) and found[3][1] == pytest.approx(one_pole[1], rel=1e-3)
    assert abs(found[3][1] / exact[1] - 1) > 0.2


def test_fit_refuses_garbled_responses(tmp_path):
    frequencies, values = response(4e8, 1.5e9)
    with pytest.raises(MeasureError):
        blockruns.fit_tap(frequencies, values[:-1])
    with pytest.raises(MeasureError):
        blockruns.fit_tap(frequencies, values[:5] + [complex(math.nan, 0)] + values[6:])
    with pytest.raises(MeasureError):
        blockruns.fit_tap(frequencies[:3], [GAIN, 0.1 * GAIN, 0.01 * GAIN])
    # a response that rises with frequency has no positive pole
    with pytest.raises(MeasureError):
        blockruns.fit_tap(frequencies, [1 / value * GAIN * GAIN for value in values])
    # a resonance (Q = 2) is not two real poles; nor is a right-half-plane zero
    # that first takes half a step the wrong way; nor a sign flipped half way
    tau = tau_of(4e8)
    with pytest.raises(MeasureError):
        blockruns.fit_tap(frequencies, [GAIN / (1 + 2j * math.pi * f * tau / 2 - (2 * math.pi * f * tau) ** 2) for f in frequencies])
    with pytest.raises(MeasureError):
        blockruns.fit_tap(frequencies, [GAIN * (1 - 2j * math.pi * f * 0.5 * tau) / (1 + 2j * math.pi * f * tau) for f in frequencies])
    with pytest.raises(MeasureError):
        blockruns.fit_tap(frequencies, values[:40] + [-value for value in values[40:]])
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

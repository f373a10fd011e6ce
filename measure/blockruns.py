# ---------------------------------------------------------------------------
# blockruns.py  block simulations that give the real-number model its parameters
# ---------------------------------------------------------------------------
"""Two short ngspice runs at the bench's corner and range, and the parameter file
that model/adc_model.sv reads.

refnet   the reference network with its bias cell and the fifteen comparators
         as its load (clock held low, so the preamps and StrongARMs sit as in
         precharge). A DC sweep of the differential input gives every tap's
         level against its own pin, so the model has each tap's DC transfer,
         gain and offset piece by piece; two operating points give the corner's
         LSB as benches/scale.inc defines it; an AC run at each tap's own
         decision level gives its response against its pin with the preamps
         attached, fitted with the tap's own pole, a second pole or a delay
         for the lag of the wiring and the pin beyond it, and a left-half-plane
         zero for the lead of the follower's feed-through (fit_tap).
comparators  the fifteen comparators on their clock buffer and bias cell, each
         driven by ideal sources at the four tap levels that it sees at its own
         decision (from the sweep, balanced to a zero sum), through 500 ohm. The differential sum x is
         bisected in one clocked transient, one round a cycle, as in
         benches/thresholds.py. Comparator t then fires when
         (P_a - N_b) + (P_c - N_d) + offset_t > 0, offset_t = -(S0 + x_flip),
         with S0 the sum of the ideal levels.

The two benches that feed the model (linearity and model) call run_all(); they
share no results."""
import math
import os
import re
from pathlib import Path

import numpy

from . import bisection, patterns, simulate, tapmap
from .errors import MeasureError

ROOT = Path(__file__).resolve().parents[1]
TAPS = [f"{branch}{k}" for branch in "pn" for k in range(8)]
VCM = 0.20
# DC sweep of the differential input: +-0.75 of the nominal range (1.5 half
# scales) in 60 steps of range/40, 0.4 LSB; covers the model's ramp and the
# -1 dBFS sine at every corner (full scale is within -12..+9 % of nominal)
SWEEP_SPAN = 0.75
SWEEP_STEPS = 60
SCALE_STEP = 0.02
AC_TOP_HZ = 1e11
AC_POINTS_DECADE = 20
# the two-pole fit stops where the response has fallen to this fraction of
# its low-frequency value, a little past -3 dB, before the pin's own pole and
# the preamps' second-order terms bend it
FIT_FLOOR = 0.5
# a fit that misses the response anywhere in its band by more than this
# fraction of the DC gain has failed (a garbled response, or one that is none
# of the tap's forms); the extracted taps miss by up to 0.03, at slow/400
FIT_TOLERANCE = 0.05
# reweighted passes of the linear fit (Sanathanan-Koerner), from equation
# error towards the response's own error
FIT_PASSES = 6
# the delay's search: grid steps from 0 to the one-pole time constant, then
# golden-section steps around the best
DELAY_GRID = 40
DELAY_REFINE = 30
SOURCE_OHMS = 500
ROUNDS = bisection.ROUNDS
BRACKET = bisection.BRACKET
PERIOD_NS = patterns.PERIOD * 1e9


def _header():
    try:
        return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set: the block runs need signoff's header and netlist") from None


def _supply(range_mv):
    return [
        f".include {ROOT}/cells/comparator.spice",
        f".include {ROOT}/cells/bank.spice",
        f".param range_v = {{{range_mv} > 600 ? vdd : 0}}",
        "vsupply vdd 0 {vdd}",
        "ibias vdd ibias 20u",
        "xbias ibias vbn vbp vdd 0 bias",
        "cw_vbn vbn 0 150f",
        "vrange range_source 0 {range_v}",
        "rrange range_source range 50",
    ]


# ---- reference network ---------------------------------------------------------

def pole_pairs():
    """(differential level in LSB, P tap, N tap) of each AC run: P_k and N_(7-k) decide together at (7 - 2k) LSB."""
    return [(7 - 2 * k, k, 7 - k) for k in range(8)]


def refnet_deck(range_mv):
    span = SWEEP_SPAN * range_mv / 1000
    step = 2 * span / SWEEP_STEPS
    taps = " ".join(f"v({tap})" for tap in TAPS)
    lines = ["* refnet block run for the model", *_header(), *_supply(range_mv),
             "xref inp inn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vbp range vdd 0 refnet",
             "xbank p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 clki vbn",
             "+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 vdd 0 bank",
             "* clock held low: the comparators load the taps as in precharge",
             "vclock clk 0 dc 0",
             "xclock clk clki clkd vdd 0 clkbuf",
             "cclkd clkd 0 5f",
             "vdiff diff 0 dc 0 ac 1",
             f"bplus plus_source 0 v = {VCM} + 0.5*v(diff)",
             f"bminus minus_source 0 v = {VCM} - 0.5*v(diff)",
             "rplus plus_source inp 50",
             "rminus minus_source inn 50",
             ".control",
             "set num_threads=1",
             "* LSB as benches/scale.inc: tap step over the followers' gain",
             "op",
             "let step = ((v(p7) - v(p0)) + (v(n7) - v(n0))) / 14",
             f"let taps_p = ({' + '.join(f'v(p{k})' for k in range(8))}) / 8",
             "let input_p = v(inp)",
             'set step_text = "$&step"', 'set taps_text = "$&taps_p"', 'set input_text = "$&input_p"',
             f"alter vdiff dc = {SCALE_STEP}",
             "op",
             f"let taps_moved = ({' + '.join(f'v(p{k})' for k in range(8))}) / 8",
             "let follower_gain = (taps_moved - $taps_text) / (v(inp) - $input_text)",
             "let lsb_v = $step_text / follower_gain",
             "print lsb_v follower_gain",
             'set lsb_text = "$&lsb_v"',
             "alter vdiff dc = 0",
             "* DC transfer of every tap",
             f"dc vdiff {-span:.6g} {span + step / 2:.6g} {step:.6g}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"wrdata refnet_dc.txt v(inp) v(inn) {taps}",
             f"let sweep_points = length(v(inp))",
             "print sweep_points"]
    for level, p, n in pole_pairs():
        lines += [f"* taps p{p} and n{n} at their decision, {level:+d} LSB",
                  f"let vd = {level} * $lsb_text", "alter vdiff dc = $&vd",
                  f"ac dec {AC_POINTS_DECADE} 1e6 {AC_TOP_HZ:g}"]
        for tap, pin in ((f"p{p}", "inp"), (f"n{n}", "inn")):
            lines += [f"let response_{tap} = v({tap}) / v({pin})",
                      f"wrdata ac_{tap}.txt response_{tap}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _number(text, name):
    found = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise MeasureError(f"the run printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} is not a number: {found[-1]}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path} holds no table")
    names = rows[0]
    try:
        data = [[float(value) for value in row] for row in rows[1:]]
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if any(len(row) != len(names) for row in data):
        raise MeasureError(f"{path} has a row of the wrong length")
    return {name.lower(): [row[index] for row in data] for index, name in enumerate(names)}


def read_refnet(text, table, folder):
    """{lsb, taps: {tap: (pin volts, tap volts) ascending in the pin}, poles: {tap: (tau_1, tau_2, tau_z, delay) seconds}},
    the responses read from FOLDER/ac_TAP.txt."""
    lsb = _number(text, "lsb_v")
    if not lsb > 0:
        raise MeasureError(f"the corner's LSB is not positive: {lsb}")
    points = int(_number(text, "sweep_points"))
    if points != SWEEP_STEPS + 1:
        raise MeasureError(f"the DC sweep has {points} points, not {SWEEP_STEPS + 1}")
    taps = {}
    for tap in TAPS:
        pin = table.get("v(inp)" if tap[0] == "p" else "v(inn)")
        level = table.get(f"v({tap})")
        if pin is None or level is None or len(pin) != points or len(level) != points:
            raise MeasureError(f"the DC table lacks {tap} or its pin")
        pairs = sorted(zip(pin, level))
        if any(upper[0] - lower[0] <= 0 for lower, upper in zip(pairs, pairs[1:])):
            raise MeasureError(f"the pin voltages of {tap} do not rise through the sweep")
        taps[tap] = ([x for x, _ in pairs], [y for _, y in pairs])
    poles = {}
    for tap in TAPS:
        try:
            poles[tap] = fit_tap(*read_response(folder / f"ac_{tap}.txt"))
        except MeasureError as error:
            raise MeasureError(f"tap {tap}: {error}") from None
    return {"lsb": lsb, "taps": taps, "poles": poles}


def read_response(path):
    """(frequencies, complex response) from an ngspice wrdata file of one complex vector."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    try:
        data = [[float(value) for value in row] for row in rows[1:]]
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if len(data) < 3 or any(len(row) != 3 for row in data):
        raise MeasureError(f"{path} is not a table of frequency, real and imaginary part")
    frequencies = [row[0] for row in data]
    if any(upper <= lower for lower, upper in zip(frequencies, frequencies[1:])):
        raise MeasureError(f"the frequencies of {path} do not rise")
    return frequencies, [complex(row[1], row[2]) for row in data]


# the tap's response forms: (second pole, zero, delay) free or held at 0,
# simplest first. A form with more terms is taken only when it misses by less
# than FORM_GAIN times the simpler form's miss and by FORM_FLOOR of the gain
# less, so the pole, its lag and its lead are each fitted only where the
# response shows them
FORMS = [(False, False, False),
         (False, False, True), (False, True, False), (True, False, False),
         (False, True, True), (True, False, True), (True, True, False),
         (True, True, True)]
FORM_GAIN = 0.5
FORM_FLOOR = 0.001


def _form(w, h, delay, second, zero):
    """(tau_1, tau_2, tau_z, gain, miss) of G (1 + s tau_z) e^(-s delay) / ((1 + s tau_1)(1 + s tau_2))
    fitted to h with the second pole and the zero free or held at 0, or None where
    the fit is not this form (complex poles, a pole or zero in the right half plane,
    a zero slower than the pole). H e^(s delay) (1 + s a + s^2 b) = G + s G tau_z is
    linear in a = tau_1 + tau_2, b = tau_1 tau_2, G and G tau_z; each pass weighs it
    by 1 / |1 + s a + s^2 b| of the pass before (Sanathanan-Koerner). miss is the
    largest distance of the fitted response from h, over the gain."""
    target = h * numpy.exp(1j * w * delay)
    weight = numpy.ones(len(w))
    ones, zeros = numpy.ones(len(w)), numpy.zeros(len(w))
    for _ in range(FIT_PASSES):
        # real part: hr - w a hi - w^2 b hr - G = 0; imaginary part: hi + w a hr - w^2 b hi - w G tau_z = 0
        columns = [(numpy.concatenate([-w * target.imag, w * target.real]), True),
                   (numpy.concatenate([-w ** 2 * target.real, -w ** 2 * target.imag]), second),
                   (numpy.concatenate([-ones, zeros]), True),
                   (numpy.concatenate([zeros, -w]), zero)]
        matrix = numpy.column_stack([column for column, free in columns if free])
        right = numpy.concatenate([-target.real, -target.imag])
        rows = numpy.concatenate([weight, weight])
        matrix, right = matrix * rows[:, None], right * rows
        scale = numpy.abs(matrix).max(axis=0)
        if not numpy.all(scale > 0):
            return None
        solution, _, rank, _ = numpy.linalg.lstsq(matrix / scale, right, rcond=None)
        if rank < matrix.shape[1] or not numpy.all(numpy.isfinite(solution)):
            return None
        values = iter(solution / scale)
        a = next(values)
        b = next(values) if second else 0.0
        gain = next(values)
        gain_tau_z = next(values) if zero else 0.0
        denominator = numpy.abs(1 + 1j * w * a - w ** 2 * b)
        if not numpy.all(denominator > 0):
            return None
        weight = 1 / denominator
    if not (a > 0 and gain > 0 and b >= 0 and a * a >= 4 * b):
        return None
    tau_1 = (a + math.sqrt(a * a - 4 * b)) / 2
    tau_2 = b / tau_1
    tau_z = gain_tau_z / gain
    if not 0 <= tau_z < tau_1:
        return None
    return tau_1, tau_2, tau_z, gain, _miss(w, h, gain, tau_1, tau_2, tau_z, delay)


def _miss(w, h, gain, tau_1, tau_2, tau_z, delay):
    fitted = gain * (1 + 1j * w * tau_z) * numpy.exp(-1j * w * delay) / ((1 + 1j * w * tau_1) * (1 + 1j * w * tau_2))
    return float(numpy.max(numpy.abs(fitted - h))) / gain


def _search(w, h, second, zero, span):
    """(miss, delay) of the best delay for this form: a grid from 0 to SPAN,
    refined by golden section around its best point."""
    def miss(delay):
        found = _form(w, h, delay, second, zero)
        return math.inf if found is None else found[4]

    grid = [span * index / DELAY_GRID for index in range(DELAY_GRID + 1)]
    misses = [miss(delay) for delay in grid]
    best = min(range(len(grid)), key=lambda index: misses[index])
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, DELAY_GRID)]
    ratio = (math.sqrt(5) - 1) / 2
    inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
    miss_low, miss_high = miss(inner_low), miss(inner_high)
    for _ in range(DELAY_REFINE):
        if miss_low <= miss_high:
            high, inner_high, miss_high = inner_high, inner_low, miss_low
            inner_low = high - ratio * (high - low)
            miss_low = miss(inner_low)
        else:
            low, inner_low, miss_low = inner_low, inner_high, miss_high
            inner_high = low + ratio * (high - low)
            miss_high = miss(inner_high)
    return min([(misses[best], grid[best]), (miss_low, inner_low), (miss_high, inner_high)])


def fit_tap(frequencies, response):
    """(tau_1, tau_2, tau_z, delay) in seconds of
    H(s) = G (1 + s tau_z) e^(-s delay) / ((1 + s tau_1)(1 + s tau_2)),
    tau_1 >= tau_2 >= 0 and 0 <= tau_z < tau_1, fitted to RESPONSE over the band
    down to FIT_FLOOR of the lowest frequency's gain. tau_1 is the tap's own
    pole; a lag beyond it (the chain's spread RC, the wiring) is the second pole or the delay; a
    lead is the zero, the follower's feed-through through its C_gs, which
    passes tau_z / tau_1 of a step at once. Each of FORMS is a linear fit
    (_form), with its delay searched from 0 to the one-pole tau_1 (_search);
    the simplest form that no richer one beats by FORM_GAIN and FORM_FLOOR is
    kept, unless it misses by more than FIT_TOLERANCE, when a richer form that
    misses by less is taken."""
    if len(frequencies) != len(response) or len(response) < 5:
        raise MeasureError("a response needs five points or more, one a frequency")
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in response):
        raise MeasureError("a response holds a value that is not finite")
    if abs(response[0]) == 0:
        raise MeasureError("the response has no low-frequency gain")
    band = []
    for frequency, value in zip(frequencies, response):
        if abs(value) < FIT_FLOOR * abs(response[0]):
            break
        band.append((2 * math.pi * frequency, value))
    if len(band) < 5:
        raise MeasureError("the response falls too soon for a fit")
    w = numpy.array([point[0] for point in band])
    h = numpy.array([point[1] for point in band])
    one_pole = _form(w, h, 0.0, False, False)
    if one_pole is None:
        raise MeasureError("the response has no pole in the left half plane")
    chosen = None
    for terms in range(4):
        level = []
        for second, zero, delayed in FORMS:
            if second + zero + delayed != terms:
                continue
            found = _search(w, h, second, zero, one_pole[0]) if delayed else (
                (lambda fit: (math.inf if fit is None else fit[4], 0.0))(_form(w, h, 0.0, second, zero)))
            if math.isfinite(found[0]):
                level.append((found[0], found[1], second, zero))
        if not level:
            continue
        best = min(level)
        # a richer form is also taken where the simpler one misses by more than
        # FIT_TOLERANCE and the richer one misses by less
        if chosen is None or (best[0] < FORM_GAIN * chosen[0] and chosen[0] - best[0] > FORM_FLOOR) or (
                chosen[0] > FIT_TOLERANCE and best[0] < chosen[0]):
            chosen = best
    if chosen is None:
        raise MeasureError("the response is none of the tap's forms (real poles, a left-half-plane zero)")
    _, delay, second, zero = chosen
    tau_1, tau_2, tau_z, gain, _ = _form(w, h, delay, second, zero)
    tau_2 = 0.0 if tau_2 < 1e-3 * tau_1 else tau_2
    tau_z = 0.0 if tau_z < 1e-3 * tau_1 else tau_z
    found_miss = _miss(w, h, gain, tau_1, tau_2, tau_z, delay)
    if not found_miss <= FIT_TOLERANCE:
        raise MeasureError(f"the tap's forms miss the response by {found_miss:.3g} of its gain "
                           f"(at most {FIT_TOLERANCE})")
    return float(tau_1), float(tau_2), float(tau_z), float(delay)


def pole_hz(tau):
    """A time constant's pole in Hz; none (inf) for tau 0."""
    return math.inf if tau == 0 else 1 / (2 * math.pi * tau)


def interpolate(xs, ys, x):
    """Linear interpolation in an ascending table, the end pieces extended."""
    if len(xs) < 2:
        raise MeasureError("an interpolation table needs two points")
    index = 0
    while index < len(xs) - 2 and x > xs[index + 1]:
        index += 1
    x0, x1, y0, y1 = xs[index], xs[index + 1], ys[index], ys[index + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def tap_levels(refnet, vd):
    """Every tap's DC level at differential input vd (volts)."""
    pins = {"p": VCM + vd / 2, "n": VCM - vd / 2}
    return {tap: interpolate(*refnet["taps"][tap], pins[tap[0]]) for tap in TAPS}


# ---- comparators ----------------------------------------------------------------

def decision_levels(refnet, bank):
    """{t: (A0, B0, C0, D0)}: the four tap levels comparator t sees at its own
    decision, t LSB, balanced so that (A0 - B0) + (C0 - D0) = 0: each pin keeps
    its common mode and its pair's split, and a tap error of the network (which
    the DC taps carry into the model) stays out of the comparator's offset."""
    found = {}
    for t, (a, b, c, d) in bank.items():
        levels = tap_levels(refnet, t * refnet["lsb"])
        a0, b0, c0, d0 = levels[f"p{a}"], levels[f"n{b}"], levels[f"p{c}"], levels[f"n{d}"]
        rest = ((a0 - b0) + (c0 - d0)) / 4
        found[t] = (a0 - rest, b0 + rest, c0 - rest, d0 + rest)
    return found


def comparator_deck(range_mv, levels):
    thresholds = sorted(levels)
    lines = ["* comparator block run for the model", *_header(), *_supply(range_mv),
             f"vclock clock_source 0 pulse(0 {{vdd}} 0.975n 50p 50p {PERIOD_NS / 2 - 0.05:.4f}n {PERIOD_NS:.4f}n)",
             "rclock clock_source clk 50",
             "xclock clk clki clkd vdd 0 clkbuf",
             "cclkd clkd 0 5f"]
    for index, t in enumerate(thresholds):
        a0, b0, c0, d0 = levels[t]
        lines += [f"* comparator {t:+d}: ideal taps at its decision, x split a quarter a pin",
                  f"vx{index} x{index} 0 dc 0",
                  f"ba{index} sa{index} 0 v = {a0:.9f} + 0.25*v(x{index})",
                  f"bb{index} sb{index} 0 v = {b0:.9f} - 0.25*v(x{index})",
                  f"bc{index} sc{index} 0 v = {c0:.9f} + 0.25*v(x{index})",
                  f"bd{index} sd{index} 0 v = {d0:.9f} - 0.25*v(x{index})"]
        lines += [f"r{pin}{index} s{pin}{index} {pin}{index} {SOURCE_OHMS}" for pin in "abcd"]
        lines.append(f"xcmp{index} a{index} b{index} c{index} d{index} clki vbn q{index} vdd 0 comparator")
    count = len(thresholds)
    lines += [".control", "set num_threads=1", "setplot const"]
    lines += bisection.comparator_search(count, "flip") + [".endc", ".end", ""]
    return "\n".join(lines)


def read_offsets(text, levels):
    """{t: offset_t} in volts of (P_a - N_b) + (P_c - N_d)."""
    offsets = {}
    for index, t in enumerate(sorted(levels)):
        flip = _number(text, f"flip{index}")
        bisection.check_inside(flip, t)
        a0, b0, c0, d0 = levels[t]
        offsets[t] = -((a0 - b0) + (c0 - d0) + flip)
    return offsets


# ---- parameter file ---------------------------------------------------------------

def write_params(path, corner, range_mv, refnet, offsets, bank):
    """The plain text file that model/adc_model.sv reads, in its fixed order."""
    xs0 = refnet["taps"][TAPS[0]][0]
    lines = ["eggshell-ladder-model-parameters 3",
             f"corner {corner}",
             f"range_mv {range_mv:g}",
             f"vcm {VCM:.9g}",
             f"lsb {refnet['lsb']:.9g}",
             f"points {len(xs0)}"]
    for tap in TAPS:
        xs, ys = refnet["taps"][tap]
        tau_1, tau_2, tau_z, delay = refnet["poles"][tap]
        lines.append(f"tap {tap} {tau_1:.6e} {tau_2:.6e} {tau_z:.6e} {delay:.6e}")
        lines.append("  " + " ".join(f"{x:.9f}" for x in xs))
        lines.append("  " + " ".join(f"{y:.9f}" for y in ys))
    for t in sorted(bank):
        a, b, c, d = bank[t]
        lines.append(f"comparator {t} {a} {b} {c} {d} {offsets[t]:.6e}")
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def run_all(folder, range_mv, corner):
    """Both block runs at this corner; returns (parameter file, refnet results, offsets)."""
    folder = Path(folder)
    bank = tapmap.bank_map()
    text = simulate.run_deck(folder, "model_refnet", refnet_deck(range_mv))
    refnet = read_refnet(text, read_table(folder / "refnet_dc.txt"), folder)
    levels = decision_levels(refnet, bank)
    offsets = read_offsets(simulate.run_deck(folder, "model_comparators", comparator_deck(range_mv, levels)), levels)
    path = write_params(folder / "model_params.txt", corner, range_mv, refnet, offsets, bank)
    return path, refnet, offsets

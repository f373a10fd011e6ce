#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thresholds.py  mismatch thresholds from taps and comparator offsets
# ---------------------------------------------------------------------------
"""One mismatch sample: the reference network's DC taps at two input levels, and
the 15 comparators' input offsets by parallel clocked bisection, in one ngspice
run so that every device is drawn once. Comparator t fires when
(P_a - N_b) + (P_c - N_d) exceeds its offset; the taps are linear in the
differential input, which gives each threshold. The figure is the worst distance
from the sample's own endpoint line."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import bisection, linearity, patterns, simulate, tapmap  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

THRESHOLDS = list(range(-7, 8))
ROUNDS = bisection.ROUNDS
BRACKET = bisection.BRACKET
STEP = 0.020
SOURCE_OHMS = 500
PERIOD_NS = patterns.PERIOD * 1e9


def circuit(range_mv):
    lines = [
        f".include {ROOT}/cells/comparator.spice",
        f".param range_v = {{{range_mv} > 600 ? vdd : 0}}",
        "vsupply vdd 0 {vdd}",
        "ibias vdd ibias 20u",
        "xbias ibias vbn vbp vdd 0 bias",
        "vrange range 0 {range_v}",
        "voffset offset 0 dc 0",
        "bplus plus_source 0 v = 0.2 + 0.5*v(offset)",
        "bminus minus_source 0 v = 0.2 - 0.5*v(offset)",
        "rplus plus_source inp 50",
        "rminus minus_source inn 50",
        "xref inp inn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vbp range vdd 0 refnet",
        f"vclock clock_source 0 pulse(0 {{vdd}} 0.975n 50p 50p {PERIOD_NS / 2 - 0.05:.4f}n {PERIOD_NS:.4f}n)",
        "rclock clock_source clk 50",
        "xclock clk clki clkd vdd 0 clkbuf",
        "cclkd clkd 0 5f",
        "vdecision decision 0 dc 1.1",
    ]
    for index in range(len(THRESHOLDS)):
        lines += [
            f"vx{index} x{index} 0 dc 0",
            f"bhigh{index} high{index} 0 v = v(decision) + 0.25*v(x{index})",
            f"blow{index} low{index} 0 v = v(decision) - 0.25*v(x{index})",
        ] + [f"r{pin}{index} {'high' if pin in 'ac' else 'low'}{index} {pin}{index} {SOURCE_OHMS}" for pin in "abcd"] + [
            f"xcmp{index} a{index} b{index} c{index} d{index} clki vbn q{index} vdd 0 comparator"]
    return lines


def control():
    """Two operating points for the taps, then one transient that pauses after each
    round's decision, moves every comparator's probe to the middle of its bracket,
    and resumes, so the comparators never restart from an operating point. Control
    vectors share one name space with the nodes, so none is named like a node."""
    taps = " ".join(f"v({branch}{k})" for branch in "pn" for k in range(8))
    count = len(THRESHOLDS)
    lines = ["op", f"print {taps} v(inp) v(inn)",
             f"let v_dec = ({' + '.join(f'v({branch}{k})' for branch in 'pn' for k in range(8))}) / 16",
             "let v_dec_v = v_dec", "print v_dec_v", 'set v_dec_text = "$&v_dec_v"',
             f"alter voffset dc = {STEP}", "op", f"print {taps} v(inp) v(inn)",
             "alter voffset dc = 0", "alter vdecision dc = $v_dec_text",
             "setplot const"]
    lines += bisection.comparator_search(count, "offset")
    return lines


def deck(range_mv):
    return "\n".join(["* thresholds sample",
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      *circuit(range_mv), ".control", *control(), ".endc", ".end", ""])


def values(text, name):
    found = re.findall(rf"(?mi)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise MeasureError(f"the run printed no {name}")
    return [float(value) for value in found]


def thresholds(text):
    """Threshold of each comparator in volts of differential input."""
    taps = {f"{branch}{k}": values(text, f"v({branch}{k})") for branch in "pn" for k in range(8)}
    if any(len(pair) != 2 for pair in taps.values()):
        raise MeasureError("each tap needs one value at each of the two operating points")
    inputs = [p - n for p, n in zip(values(text, "v(inp)"), values(text, "v(inn)"))]
    if len(inputs) != 2 or abs(inputs[1] - inputs[0]) < 1e-4:
        raise MeasureError("the two operating points have no differential input between them")
    span = inputs[1] - inputs[0]
    bank = tapmap.bank_map()
    found = []
    for index, t in enumerate(THRESHOLDS):
        a, b, c, d = bank[t]
        pairs = [taps[f"p{a}"][point] - taps[f"n{b}"][point] + taps[f"p{c}"][point] - taps[f"n{d}"][point] for point in (0, 1)]
        slope = (pairs[1] - pairs[0]) / span
        offset = values(text, f"offset{index}")[-1]
        bisection.check_inside(offset, t)
        found.append(inputs[0] + (offset - pairs[0]) / slope)
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        range_mv = float(os.environ["SIGNOFF_RANGE_MV"])
        text = simulate.run_deck(folder, "thresholds", deck(range_mv))
        levels = thresholds(text)
        _, lsb = linearity.endpoint_line(levels)
        errors = linearity.inl(levels)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"lsb_mv = {lsb * 1e3:.5g}")
    for t, level in zip(THRESHOLDS, levels):
        print(f"threshold_{t + 7}_mv = {level * 1e3:.4f}")
    print(f"err_max_lsb = {abs(linearity.worst(errors)[0]):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

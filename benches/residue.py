#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# residue.py  threshold shift left by a full-scale sample one cycle before
# ---------------------------------------------------------------------------
"""Clocked bisection of the 15 transitions of the whole converter, as the
linearity bench does it (one transient paused before each sampling edge,
decisions read at the latch outputs q<t+7>), but with every probe preceded by
one sample at full scale: +8 LSB in one deck, -8 LSB in the other, run one
after the other on KLU (as the enob record). The input moves from each sample to
the next along half a cosine over the whole period, as a sine at Nyquist runs
into its peak: flat at both sampling edges. Each transition's residue is its
level after -FS less its level after +FS, in LSB of the corner's DC taps; a
converter that still leans towards the sample before reads positive. At
Nyquist every sample follows one of about the opposite sign, so this is the
error that alternates with each sample of the enob record.

A step half a period before the edge is milder: the comparators then sit at
their new level for half a period. One comparator on stiff tap sources at
slow read 0.002 LSB that way and 0.080 LSB on the cosine path. The residue
holds the taps' linear lag as well as the comparators': on the enob record a
linear lag moves only the fitted sine's amplitude and phase, so the spread
of the residue over the transitions is printed beside it."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import bisection, patterns, simulate  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

import enob  # noqa: E402

THRESHOLDS = list(range(-7, 8))
FULL_SCALE = patterns.CODES / 2
# +-1 LSB in 6 rounds: a final bracket of 1/32 LSB
ROUNDS = 6
BRACKET = 1.0
PERIOD_NS = patterns.PERIOD * 1e9
FIRST_EDGE_NS = patterns.FIRST_EDGE * 1e9
# pause before each edge; the cosine path is within 1e-4 of its level there
PAUSE_NS = 0.02
SIDES = {"after_high": FULL_SCALE, "after_low": -FULL_SCALE}


def schedule():
    """(probe cycle, transition index), up the 15 and back down; the cycle before each probe is at full scale."""
    return bisection.preceded_schedule(len(THRESHOLDS), ROUNDS)


def levels(before):
    """Level of every sample (LSB, or a control vector's name for a probe) up to one past the last probe."""
    probes = dict(schedule())
    found = {}
    for cycle in range(max(probes) + 2):
        found[cycle] = f"middle{probes[cycle]}" if cycle in probes else (before if cycle + 1 in probes else 0.0)
    return found, probes


def control(before):
    """Control lines of one deck, every probe preceded by a sample at before (LSB).
    Sample j's level is held by va for even j and by vb for odd j. The run pauses
    20 ps before each edge j, where the path is flat at sample j's level, reads
    sample j-1's decision and sets sample j+1's level into the source that held
    sample j-1's (its weight there is below 1e-4)."""
    level, probes = levels(before)
    last = max(level)
    pause = [FIRST_EDGE_NS + edge * PERIOD_NS - PAUSE_NS for edge in range(1, last + 1)]
    lines = [(ROOT / "benches/scale.inc").read_text(), "let half_vdd = 0.5 * v(vdd)", 'set half_vdd = "$&half_vdd"',
             "setplot const"]
    lines += [f"let low{index} = {t - BRACKET}" for index, t in enumerate(THRESHOLDS)]
    lines += [f"let high{index} = {t + BRACKET}" for index, t in enumerate(THRESHOLDS)]
    lines += [f"let middle{index} = {t}" for index, t in enumerate(THRESHOLDS)]
    lines += ["save " + " ".join(f"v(xadc.q{index})" for index in range(len(THRESHOLDS)))]
    lines += [f"stop when time = {time:.4f}n" for time in pause]
    lines += [f"tran 50p {pause[-1] + 0.1:.4f}n"]
    for edge in range(1, last + 1):
        sample = edge - 1
        if sample in probes:
            index = probes[sample]
            lines += ["let last = length(time) - 1",
                      f"let above = v(xadc.q{index})[last] gt $half_vdd",
                      "print above",
                      f"let high{index} = above * middle{index} + (1 - above) * high{index}",
                      f"let low{index} = above * low{index} + (1 - above) * middle{index}",
                      f"let middle{index} = (low{index} + high{index}) / 2"]
        value = level.get(edge + 1, 0.0)
        source = "va" if (edge + 1) % 2 == 0 else "vb"
        lines.append(f"alter {source} dc = $&{value}" if isinstance(value, str) else f"alter {source} dc = {value:g}")
        lines.append("resume")
    lines += ["print " + " ".join(f"low{index} high{index}" for index in range(len(THRESHOLDS)))]
    return lines


def path_source():
    """v(shape): from sample j to sample j+1 along half a cosine, flat at both edges."""
    cycle = f"floor((time - {FIRST_EDGE_NS:g}n) / {PERIOD_NS:.9f}n)"
    parity = f"({cycle} - 2 * floor({cycle} / 2))"
    fraction = f"((time - {FIRST_EDGE_NS:g}n) / {PERIOD_NS:.9f}n - {cycle})"
    return (f"bshape shape 0 v = v(sa) + {parity} * (v(sb) - v(sa))"
            f" + (v(sb) - v(sa)) * (1 - 2 * {parity}) * (1 - cos(3.14159265 * {fraction})) / 2")


def deck(before, environment):
    fixture = (ROOT / "benches/converter.inc").read_text().replace("$ROOT", str(ROOT))
    return "\n".join([
        f"* residue: every probe after a sample at {before:+g} LSB",
        f".include {environment['SIGNOFF_HEADER']}",
        f".include {environment['SIGNOFF_NETLIST']}",
        fixture,
        *enob.corner_params(fixture, environment),
        "* from sample to sample along half a cosine; va holds the even samples, vb the odd",
        "va sa 0 dc 0",
        "vb sb 0 dc 0",
        path_source(),
        enob.KLU, ".control", "set num_threads=1", *control(before), ".endc", ".end", ""])


def replay(text):
    """Transition levels in LSB from one deck's printed decisions, checked against ngspice's own brackets."""
    try:
        decisions = [int(float(value)) for value in re.findall(r"(?m)^above\s*=\s*(\S+)", text)]
    except ValueError:
        raise MeasureError("a printed decision is not a number") from None
    search = bisection.replay(decisions, schedule(), [t - BRACKET for t in THRESHOLDS],
                              [t + BRACKET for t in THRESHOLDS])
    bisection.check_brackets(text, search)
    return search.levels()


def figures(logs):
    """The residue figures from the two decks' logs, keyed by side."""
    levels = {side: replay(logs[side]) for side in SIDES}
    residue = bisection.residues(levels["after_high"], levels["after_low"])
    found = {}
    for side in SIDES:
        found |= {f"transition_{index}_{side}_lsb": level for index, level in enumerate(levels[side])}
    found |= {f"residue_{index}_lsb": value for index, value in enumerate(residue)}
    worst = max(range(len(residue)), key=lambda index: abs(residue[index]))
    found["residue_worst_transition"] = worst
    found["residue_max_lsb"] = abs(residue[worst])
    found["residue_spread_lsb"] = max(residue) - min(residue)
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        logs = {side: simulate.run_deck(folder, side, deck(before, os.environ)) for side, before in SIDES.items()}
        lsb = {side: enob.value(log, "lsb_mv") for side, log in logs.items()}
        if abs(lsb["after_high"] - lsb["after_low"]) > 1e-6 * abs(lsb["after_high"]):
            raise MeasureError(f"the two decks found different LSBs: {lsb}")
        found = {"lsb_mv": lsb["after_high"]} | figures(logs)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, number in found.items():
        print(f"{name} = {number:.5f}" if isinstance(number, float) else f"{name} = {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# linearity.py  clocked bisection of the 15 transitions
# ---------------------------------------------------------------------------
"""Time-multiplexed bisection on the whole converter in one transient. Each clock
cycle probes one transition at the middle of its bracket, up the 15 and back down;
the run pauses half a cycle before every sampling edge, reads the decision of the
previous edge, narrows that transition's bracket and sets the next level. Levels
are in LSB of the corner's DC taps. The decisions are replayed through
measure.bisection, and DNL and INL are taken against the endpoint line.

The decision of transition t is read at comparator t's latch output q<t+7>, not
at D[3:0]: d_cosim's outputs keep their first value once a paused transient is
resumed. For a DC input the thermometer has no bubble, so code >= t + 8 exactly
when q<t+7> is high.

In the same run the model's block runs are made at the corner
(measure/blockruns.py), and the real-number model's 15 transitions are bisected
on the same schedule, one cycle a probe and the same rounds
(measure/modelrun.py); model_err_max_lsb is the largest distance between them
and the transistor transitions, in the transistor run's LSB."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import bisection, blockruns, linearity, modelrun, patterns, simulate  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

ROUNDS = bisection.CONVERTER_ROUNDS
BRACKET = bisection.CONVERTER_BRACKET
THRESHOLDS = list(range(-7, 8))
PERIOD_NS = patterns.PERIOD * 1e9
FIRST_EDGE_NS = patterns.FIRST_EDGE * 1e9


def schedule():
    """(cycle, transition index) of every probe: up the 15 transitions in even
    rounds and down in odd ones, so that no probe follows one 14 LSB away."""
    return bisection.converter_schedule(len(THRESHOLDS), ROUNDS)


def control():
    probes = dict(schedule())
    cycles = patterns.LEAD_IN + len(probes) + 1
    pause = [FIRST_EDGE_NS + (cycle - 0.5) * PERIOD_NS for cycle in range(1, cycles)]
    lines = ["set num_threads=1", (ROOT / "benches/scale.inc").read_text(), "let half_vdd = 0.5 * v(vdd)", 'set half_vdd = "$&half_vdd"', "setplot const"]
    lines += [f"let low{index} = {t - BRACKET}" for index, t in enumerate(THRESHOLDS)]
    lines += [f"let high{index} = {t + BRACKET}" for index, t in enumerate(THRESHOLDS)]
    lines += [f"let middle{index} = {t}" for index, t in enumerate(THRESHOLDS)]
    lines += ["save " + " ".join(f"v(xadc.q{index})" for index in range(len(THRESHOLDS)))]
    lines += [f"stop when time = {time:.4f}n" for time in pause]
    lines += [f"tran 50p {pause[-1] + 0.1:.4f}n"]
    for cycle in range(1, cycles):
        sample = cycle - 1
        if sample in probes:
            index = probes[sample]
            lines += ["let last = length(time) - 1",
                      f"let above = v(xadc.q{index})[last] gt $half_vdd",
                      "print above",
                      f"let high{index} = above * middle{index} + (1 - above) * high{index}",
                      f"let low{index} = above * low{index} + (1 - above) * middle{index}",
                      f"let middle{index} = (low{index} + high{index}) / 2"]
        if cycle in probes:
            lines.append(f"alter vlevel dc = $&middle{probes[cycle]}")
        elif cycle == patterns.LEAD_IN + len(probes):
            lines.append("alter vlevel dc = 0")
        lines.append("resume")
    lines += ["print " + " ".join(f"low{index} high{index}" for index in range(len(THRESHOLDS)))]
    return lines


def deck(range_mv):
    fixture = (ROOT / "benches/converter.inc").read_text().replace("$ROOT", str(ROOT))
    return "\n".join([
        "* linearity",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        fixture,
        f".param range_mv = {range_mv}",
        "* the level source's step, smoothed to a 100 ps edge",
        "vlevel level 0 dc 0",
        "rlevel level shape 1k",
        "clevel shape 0 0.1p",
        ".control", *control(), ".endc", ".end", ""])


def replay(text):
    """Transition levels in LSB from the printed decisions, checked against ngspice's own brackets."""
    try:
        decisions = [int(float(value)) for value in re.findall(r"(?m)^above\s*=\s*(\S+)", text)]
    except ValueError:
        raise MeasureError("a printed decision is not a number") from None
    search = bisection.replay(decisions, schedule(), [t - BRACKET for t in THRESHOLDS],
                              [t + BRACKET for t in THRESHOLDS])
    bisection.check_brackets(text, search)
    return search.levels()


def model_transitions(folder, range_mv, corner, lsb_v):
    """(the model's transition levels in LSB of lsb_v, its LSB in volts, its taps'
    (tau_1, tau_2, tau_z, delay)), with the parameters of this corner's block runs."""
    params, refnet, _ = blockruns.run_all(folder, range_mv, corner)
    program = modelrun.build(folder)
    return modelrun.bisect_on_schedule(program, params, lsb_v, schedule(), BRACKET), refnet["lsb"], refnet["poles"]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        range_mv = float(os.environ["SIGNOFF_RANGE_MV"])
        corner = os.environ["SIGNOFF_CORNER"]
        text = simulate.run_deck(folder, "linearity", deck(range_mv))
        lsb = re.search(r"(?m)^lsb_mv\s*=\s*(\S+)", text)
        if not lsb:
            raise MeasureError("the run printed no lsb_mv")
        levels = replay(text)
        dnl, inl = linearity.dnl(levels), linearity.inl(levels)
        model_levels, model_lsb, model_poles = model_transitions(folder, range_mv, corner, float(lsb[1]) / 1000)
        model_err = [model - level for model, level in zip(model_levels, levels)]
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"lsb_mv = {float(lsb[1]):.6g}")
    for t, level in zip(THRESHOLDS, levels):
        print(f"transition_{t + 7}_lsb = {level:.4f}")
    print(f"dnl_max_lsb = {abs(linearity.worst(dnl)[0]):.5f}")
    print(f"inl_max_lsb = {abs(linearity.worst(inl)[0]):.5f}")
    print(f"model_lsb_mv = {model_lsb * 1000:.6g}")
    for tap, (tau_1, tau_2, tau_z, delay) in model_poles.items():
        print(f"# model tap {tap}: tau_1 {tau_1 * 1e12:.1f} ps, tau_2 {tau_2 * 1e12:.1f} ps, tau_z {tau_z * 1e12:.1f} ps, "
              f"delay {delay * 1e12:.1f} ps")
    for t, level in zip(THRESHOLDS, model_levels):
        print(f"model_transition_{t + 7}_lsb = {level:.4f}")
    print(f"model_err_max_lsb = {abs(linearity.worst(model_err)[0]):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

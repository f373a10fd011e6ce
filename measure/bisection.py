# ---------------------------------------------------------------------------
# bisection.py  parallel bisection of transition levels
# ---------------------------------------------------------------------------
import re

from . import patterns
from .errors import MeasureError

# ---- clocked comparator search ---------------------------------------------------
# Every comparator gets its own differential source vx<i>; one transient pauses
# after each round's decision, moves each probe to the middle of its bracket
# and resumes, so no comparator restarts from an operating point.
ROUNDS = 10
BRACKET = 0.040
PERIOD_NS = patterns.PERIOD * 1e9


def read_times_ns():
    """When each round's decision is read: 1.3 ns after the rising edge of clock cycle k."""
    return [1 + k * PERIOD_NS + 1.3 for k in range(1, ROUNDS + 1)]


def comparator_search(count, result):
    """Control lines of the search over count comparators; prints result<i>, the
    middle of each final bracket. Control vectors share one name space with the
    nodes, so none is named like a node."""
    lines = [f"let lower{index} = {-BRACKET}" for index in range(count)]
    lines += [f"let upper{index} = {BRACKET}" for index in range(count)]
    lines += [f"let probe{index} = 0" for index in range(count)]
    lines += [f"stop when time = {time:.4f}n" for time in read_times_ns()]
    lines += [f"tran 20p {read_times_ns()[-1] + 0.1:.4f}n", f"repeat {ROUNDS}", "let last = length(time) - 1"]
    for index in range(count):
        lines += [f"let decided{index} = v(q{index})[last] gt 0.5 * v(vdd)[last]",
                  f"let upper{index} = decided{index} * probe{index} + (1 - decided{index}) * upper{index}",
                  f"let lower{index} = decided{index} * lower{index} + (1 - decided{index}) * probe{index}",
                  f"let probe{index} = (lower{index} + upper{index}) / 2",
                  f"alter vx{index} dc = $&probe{index}"]
    lines += ["resume", "end"]
    lines += [f"let {result}{index} = (lower{index} + upper{index}) / 2" for index in range(count)]
    lines += ["print " + " ".join(f"{result}{index}" for index in range(count))]
    return lines


def check_inside(value, t):
    """A comparator's result pinned to its bracket's edge lies outside it: an error."""
    if abs(abs(value) - BRACKET) < 2 * BRACKET / 2 ** ROUNDS:
        raise MeasureError(f"comparator {t:+d}: the search ran to the edge of its bracket (+-{BRACKET * 1e3:g} mV)")


# ---- converter search schedule ----------------------------------------------------
# One transition probed a clock cycle, up the 15 in even rounds and down in odd
# ones, so no probe follows one 14 LSB away. The transistors' linearity bench
# and the model's bisection both take their probes in this order. 9 rounds
# over +-2 LSB resolve 1/128 LSB.
CONVERTER_ROUNDS = 9
CONVERTER_BRACKET = 2.0


def converter_schedule(count=15, rounds=CONVERTER_ROUNDS, first_cycle=patterns.LEAD_IN):
    """(cycle, transition index) of every probe."""
    return [(first_cycle + step, step % count if (step // count) % 2 == 0 else count - 1 - step % count)
            for step in range(rounds * count)]


class Bisection:
    """One bracket a transition. above(i) is True when the input at probes()[i] lies above transition i."""

    def __init__(self, low, high):
        self.low, self.high = [float(value) for value in low], [float(value) for value in high]
        if not self.low or len(self.low) != len(self.high):
            raise MeasureError("the brackets need one low and one high bound a transition")
        if any(lower >= upper for lower, upper in zip(self.low, self.high)):
            raise MeasureError("a bracket's low bound is not below its high bound")
        self.start = list(zip(self.low, self.high))

    def probes(self):
        return [(lower + upper) / 2 for lower, upper in zip(self.low, self.high)]

    def update(self, above):
        above = list(above)
        if len(above) != len(self.low):
            raise MeasureError(f"{len(above)} decisions for {len(self.low)} transitions")
        for index, (probe, is_above) in enumerate(zip(self.probes(), above)):
            if is_above:
                self.high[index] = probe
            else:
                self.low[index] = probe

    def levels(self):
        """The converged levels. A level pinned to its starting bracket's edge lies outside it: an error."""
        found = self.probes()
        for index, (level, (lower, upper)) in enumerate(zip(found, self.start)):
            resolution = self.high[index] - self.low[index]
            if level - lower <= resolution or upper - level <= resolution:
                raise MeasureError(f"transition {index} ran to the edge of its bracket ({lower:.4g}, {upper:.4g})")
        return found


# ---- residue schedule -------------------------------------------------------------
# Each probe of the converter schedule is preceded by one cycle at a fixed level
# (the residue bench's full-scale sample), so a probe takes two cycles.


def preceded_schedule(count=15, rounds=CONVERTER_ROUNDS, first_cycle=patterns.LEAD_IN):
    """(probe cycle, transition index) of every probe; the cycle before each is the preceding sample."""
    return [(first_cycle + 2 * (cycle - first_cycle) + 1, index)
            for cycle, index in converter_schedule(count, rounds, first_cycle)]


def replay(decisions, schedule, low, high):
    """Bisection of every transition from its decisions in schedule order; the
    schedule holds each transition once a round. Returns the Bisection."""
    search = Bisection(low, high)
    count = len(search.low)
    if len(decisions) != len(schedule) or len(schedule) % count:
        raise MeasureError(f"{len(decisions)} decisions for {len(schedule)} probes of {count} transitions")
    for start in range(0, len(schedule), count):
        by_index = dict(zip((index for _, index in schedule[start:start + count]), decisions[start:start + count]))
        if sorted(by_index) != list(range(count)):
            raise MeasureError(f"round at probe {start} does not hold every transition once")
        search.update([by_index[index] for index in range(count)])
    return search


def residues(after_high, after_low):
    """Each transition after a low sample less the same after a high one: a comparator
    that still leans to the high sample fires lower, so a lag reads positive."""
    after_high, after_low = list(after_high), list(after_low)
    if not after_high or len(after_high) != len(after_low):
        raise MeasureError(f"{len(after_high)} and {len(after_low)} transitions: not one pair each")
    return [low - high for high, low in zip(after_high, after_low)]


def check_brackets(text, search):
    """Each transition's final low and high bounds as ngspice printed them
    (low<i>, high<i>) must equal the replayed search's within 1e-4 LSB."""
    for index in range(len(search.low)):
        for name, mine in (("low", search.low[index]), ("high", search.high[index])):
            found = re.search(rf"(?m)^{name}{index}\s*=\s*(\S+)", text)
            try:
                agrees = found and abs(float(found[1]) - mine) <= 1e-4
            except ValueError:
                raise MeasureError(f"ngspice's bracket {name}{index} is not a number: {found[1]}") from None
            if not agrees:
                raise MeasureError(f"ngspice's bracket {name}{index} does not match the replayed decisions")

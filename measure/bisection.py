# ---------------------------------------------------------------------------
# bisection.py  parallel bisection of transition levels
# ---------------------------------------------------------------------------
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

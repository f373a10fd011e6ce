# ---------------------------------------------------------------------------
# bisection.py  parallel bisection of transition levels
# ---------------------------------------------------------------------------
from .errors import MeasureError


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

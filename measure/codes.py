# ---------------------------------------------------------------------------
# codes.py  output codes from waveforms, and code faults
# ---------------------------------------------------------------------------
import numpy

from .errors import MeasureError

BITS = 4


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")
    names = [name.lower() for name in lines[0]]
    try:
        rows = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} has a line that is not all numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} has rows of another width than its {len(names)} names")
    if not numpy.all(numpy.isfinite(rows)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: rows[:, column] for column, name in enumerate(names)}


def sample_codes(table, bits, times, vdd):
    """The code at each time, from the bit waveforms (LSB first); a bit between levels is an error."""
    time = table.get("time")
    if time is None:
        raise MeasureError("the table has no time column")
    times = numpy.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError("no sample times")
    if times.min() < time[0] or times.max() > time[-1]:
        raise MeasureError(f"a sample time lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    codes = numpy.zeros(times.size, dtype=int)
    for weight, name in enumerate(bits):
        if name.lower() not in table:
            raise MeasureError(f"the table has no column {name}")
        level = numpy.interp(times, time, table[name.lower()]) / vdd
        if numpy.any((level > 0.2) & (level < 0.8)):
            raise MeasureError(f"bit {name} is between logic levels at a sample time")
        codes += (level >= 0.5).astype(int) << weight
    return codes


def ramp_faults(codes, top=2 ** BITS - 1):
    """(missing, reversals, sparkles) of a slow rising ramp that should pass every code."""
    codes = [int(code) for code in codes]
    if len(codes) < top + 1:
        raise MeasureError(f"{len(codes)} ramp samples can't show {top + 1} codes")
    missing = sum(code not in codes for code in range(top + 1))
    reversals = sum(later < earlier for earlier, later in zip(codes, codes[1:]))
    sparkles = sum(abs(codes[index] - codes[index - 1]) > 1 and abs(codes[index] - codes[index + 1]) > 1
                   for index in range(1, len(codes) - 1))
    return missing, reversals, sparkles


def wrong_codes(codes, expected):
    codes, expected = list(codes), list(expected)
    if len(codes) != len(expected) or not codes:
        raise MeasureError(f"{len(codes)} codes against {len(expected)} expected")
    return sum(int(code) != int(want) for code, want in zip(codes, expected))

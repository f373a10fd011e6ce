# ---------------------------------------------------------------------------
# tapmap.py  comparator tap map read from cells/bank.spice
# ---------------------------------------------------------------------------
import re
from pathlib import Path

from .errors import MeasureError

BANK = Path(__file__).resolve().parents[1] / "cells" / "bank.spice"
INSTANCE = re.compile(r"(?mi)^xcmp_(m\d|p\d|0)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")


def threshold_of(suffix):
    return 0 if suffix == "0" else int(suffix[1]) * (-1 if suffix[0] == "m" else 1)


def read_bank(text):
    """{t: (a, b, c, d)} from the comparator instances of the bank, pins a c on P taps and b d on N taps."""
    found = {}
    for match in INSTANCE.finditer(text):
        t = threshold_of(match[1].lower())
        pins = [pin.lower() for pin in match.groups()[1:]]
        expected = ["p", "n", "p", "n"]
        if any(not re.fullmatch(rf"{branch}[0-7]", pin) for pin, branch in zip(pins, expected)):
            raise MeasureError(f"comparator {t:+d} is not wired P, N, P, N to taps 0..7: {' '.join(pins)}")
        if t in found:
            raise MeasureError(f"comparator {t:+d} appears twice in the bank")
        found[t] = tuple(int(pin[1]) for pin in pins)
    missing = sorted(set(range(-7, 8)) - set(found))
    if missing:
        raise MeasureError(f"the bank has no comparator for thresholds {missing}")
    return found


def bank_map(path=BANK):
    try:
        return read_bank(Path(path).read_text())
    except OSError as error:
        raise MeasureError(f"can't read the bank: {error}") from None

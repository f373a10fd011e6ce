#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# linearity.py  clocked bisection of the 15 transitions
# ---------------------------------------------------------------------------
"""Time-multiplexed bisection on the whole converter: each round applies one probe
level per transition, one a clock cycle, and reads the code at the outputs. The
levels are in LSB of the corner's DC taps; DNL and INL are against the endpoint line."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import bisection, codes, linearity, patterns  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.report import BITS, LATENCY, read_times  # noqa: E402

ROUNDS = 10
BRACKET = 1.5
THRESHOLDS = list(range(-7, 8))


def deck(levels, range_mv):
    """A run of the converter with one probe level per transition, in LSB."""
    fixture = (ROOT / "benches/converter.inc").read_text().replace("$ROOT", str(ROOT))
    scale = (ROOT / "benches/scale.inc").read_text()
    cycles = patterns.LEAD_IN + len(levels) + LATENCY + 2
    stop = patterns.FIRST_EDGE + cycles * patterns.PERIOD
    return "\n".join([
        "* linearity round",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        fixture,
        f".param range_mv = {range_mv}",
        patterns.pwl_source("vshape", "shape", patterns.pwl_points(levels)),
        ".control",
        scale,
        "save v(d0) v(d1) v(d2) v(d3)",
        f"tran 10p {stop * 1e9:.4f}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata codes.txt v(d0) v(d1) v(d2) v(d3)",
        ".endc",
        ".end", ""])


def run_round(folder, number, levels, range_mv, vdd):
    path = folder / f"round{number}.sp"
    path.write_text(deck(levels, range_mv))
    table = folder / "codes.txt"
    table.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"round{number}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed in round {number}; see {folder}/round{number}.log")
    found = codes.sample_codes(codes.read_table(table), BITS, read_times(patterns.LEAD_IN, len(levels)), vdd)
    lsb = re.search(r"(?m)^lsb_mv\s*=\s*(\S+)", done.stdout)
    if not lsb:
        raise MeasureError(f"round {number} printed no lsb_mv")
    return found, float(lsb[1])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        range_mv = float(os.environ.get("SIGNOFF_RANGE_MV", "800"))
        search = bisection.Bisection([t - BRACKET for t in THRESHOLDS], [t + BRACKET for t in THRESHOLDS])
        for number in range(ROUNDS):
            found, lsb_mv = run_round(folder, number, search.probes(), range_mv, vdd)
            search.update([code >= t + 8 for code, t in zip(found, THRESHOLDS)])
        levels = search.levels()
        dnl, inl = linearity.dnl(levels), linearity.inl(levels)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"lsb_mv = {lsb_mv:.6g}")
    for t, level in zip(THRESHOLDS, levels):
        print(f"transition_{t + 7}_lsb = {level:.5f}")
    print(f"dnl_max_lsb = {abs(linearity.worst(dnl)[0]):.5f}")
    print(f"inl_max_lsb = {abs(linearity.worst(inl)[0]):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

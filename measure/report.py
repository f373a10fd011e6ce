# ---------------------------------------------------------------------------
# report.py  figures of the whole-converter benches
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

from . import codes, patterns, spectrum
from .errors import MeasureError

BITS = ["v(d0)", "v(d1)", "v(d2)", "v(d3)"]

# Edges from the sampling edge to the code at the outputs: falling-edge capture,
# rising-edge retime, bubble correction, binary, output register.
LATENCY = 3
ENOB_SAMPLES = 128
ENOB_CYCLES = 63
ENOB_SETTLE = 4


def read_times(first, count):
    """Mid-cycle times at which the codes of samples first.. are read at the outputs."""
    return [time + (LATENCY + 0.5) * patterns.PERIOD for time in patterns.sample_times(count, first)]


def function_figures(table, vdd):
    ramp, recovery = patterns.function_pattern()
    found = codes.sample_codes(table, BITS, read_times(patterns.LEAD_IN, len(ramp) + len(recovery)), vdd)
    missing, reversals, sparkles = codes.ramp_faults(found[:len(ramp)])
    wrong = codes.wrong_codes(found[len(ramp):], [patterns.expected_code(level) for level in recovery])
    return {"missing_codes": missing, "reversals": reversals, "sparkles": sparkles,
            "wrong_after_overdrive": wrong, "code_faults": missing + reversals + sparkles + wrong}


def enob_figures(table, vdd, cycles=ENOB_CYCLES):
    found = codes.sample_codes(table, BITS, read_times(patterns.LEAD_IN + ENOB_SETTLE, ENOB_SAMPLES), vdd)
    return {"enob_bits": spectrum.enob_bits(found, cycles, 2 ** len(BITS)),
            "sinad_db": spectrum.sinad_db(found, cycles)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print a bench's figures from its code waveforms")
    parser.add_argument("bench", choices=["function", "enob"])
    parser.add_argument("--table", help="wrdata file (default: codes.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        table_path = Path(args.table or Path(os.environ["SIGNOFF_DIR"]) / "codes.txt")
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: no table or supply given ({error})", file=sys.stderr)
        return 2
    try:
        figures = (function_figures if args.bench == "function" else enob_figures)(codes.read_table(table_path), vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) and math.isfinite(value) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

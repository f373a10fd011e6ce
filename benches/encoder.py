#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# encoder.py  the encoder's Icarus benches as one command
# ---------------------------------------------------------------------------
"""Compiles rtl/encoder.sv with each of the two Icarus benches in
benches/encoder/, runs them, and prints their figures:

    failures = N         words and checks against the reference model: the
                         self-checking bench plus the reset test's value checks
    unknown_outputs = N  cycles of the reset test with any X or Z bit on code

It works in $SIGNOFF_DIR (build/encoder when run by hand) and keeps each
compile and run log there. A failed compile, a run that crashes, exits
non-zero or times out, or a log without its summary lines prints no figure
and exits 1."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.errors import MeasureError  # noqa: E402

BENCHES = ROOT / "benches" / "encoder"
REFERENCE = BENCHES / "encoder_reference.sv"
RTL = ROOT / "rtl" / "encoder.sv"
TIMEOUT_S = 600

# top module, bench source and the summary lines its log must end with
RUNS = {
    "encoder_tb": ("encoder_tb.sv", ("words", "failures")),
    "encoder_reset_tb": ("encoder_reset_tb.sv", ("cycles", "unknown_outputs", "failures")),
}

# a run that reports an error, an assertion or a fatal stop
ERROR = re.compile(r"(?mi)^\s*(error|fatal|assertion)\b|\bsegmentation fault\b")


def summary(text, names):
    """The whole-number value of each summary line "NAME = N" in a bench's log.
    Each name must appear exactly once and the log must report no error."""
    if ERROR.search(text):
        raise MeasureError("the run reported an error")
    values = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)}\s*=(.*)$", text)
        if len(lines) != 1:
            raise MeasureError(f"the run printed {len(lines)} lines {name} =, not one")
        found = re.fullmatch(r"\s*(\d+)\s*", lines[0])
        if not found:
            raise MeasureError(f"garbled line: {name} ={lines[0]}")
        values[name] = int(found[1])
    return values


def run(command, folder, log_name, timeout=TIMEOUT_S):
    """Run a command in the folder, keep its output as log_name, return it.
    A non-zero exit, a signal or a time-out is a failure."""
    log = folder / log_name
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        log.write_text(f"timed out after {timeout} s: {' '.join(map(str, command))}\n")
        raise MeasureError(f"{command[0]} timed out; see {log}") from None
    except OSError as error:
        raise MeasureError(f"{command[0]} did not start: {error}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {done.returncode}; see {log}")
    return text


def bench(folder, top, rtl=None, timeout=TIMEOUT_S):
    """Compile and run one bench around rtl (rtl/encoder.sv unless given);
    return its summary values. The encoder inherits the bench's 1 ps
    timescale, which -Wno-timescale leaves unsaid."""
    source, names = RUNS[top]
    rtl = rtl or RTL
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image),
         str(REFERENCE), str(BENCHES / source), str(rtl)], folder, f"{top}.compile.log", timeout)
    text = run(["vvp", "-n", str(image)], folder, f"{top}.log", timeout)
    return summary(text, names)


def figures(folder, rtl=None, timeout=TIMEOUT_S):
    function = bench(folder, "encoder_tb", rtl, timeout)
    reset = bench(folder, "encoder_reset_tb", rtl, timeout)
    if function["words"] == 0 or reset["cycles"] == 0:
        raise MeasureError("a bench checked nothing")
    return {"failures": function["failures"] + reset["failures"],
            "unknown_outputs": reset["unknown_outputs"]}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "encoder")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        found = figures(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {found['failures']}")
    print(f"unknown_outputs = {found['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

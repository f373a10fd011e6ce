# ---------------------------------------------------------------------------
# simulate.py  one ngspice run of a generated deck
# ---------------------------------------------------------------------------
import re
import subprocess

from .errors import MeasureError

FAILED = re.compile(r"(?m)^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted")


def run_deck(folder, name, text):
    """Write NAME.sp in the folder, run it there, keep NAME.log, and return the log.
    Any error line, an aborted run or a non-zero exit is a failure."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILED.search(log):
        raise MeasureError(f"ngspice failed; see {folder}/{name}.log")
    return log

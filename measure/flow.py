# ---------------------------------------------------------------------------
# flow.py  figures of the encoder's OpenROAD flow run
# ---------------------------------------------------------------------------
# Reads a run folder of flow/run.sh: sta.log (flow/sta.tcl on the routed
# encoder, one section a corner), the flow's own metrics (logs/.../*.json)
# and its final report (reports/.../6_finish.rpt). Slack is the worst of the
# slow and fast corners, 5 % derate in the SDC. power_tt_mw is typical at
# 0.6 toggles a cycle on each thermometer bit (flow/sta.tcl); the flow's own
# estimates take 0.1 on every input. Every figure must be found and read, or
# the run prints none.
import json
import math
import re
import sys
from pathlib import Path

from .errors import MeasureError

TIMED_CORNERS = ("slow", "fast")
DESIGN = Path("orfs") / "logs" / "sky130hd" / "encoder" / "base"
REPORTS = Path("orfs") / "reports" / "sky130hd" / "encoder" / "base"

SECTION = re.compile(r"^== (end )?corner (\S+)\s*$")
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {text} (no constrained path)")
    return value


def read_sta(text):
    """Per corner: {"setup": ns, "hold": ns, "power_mw": mW} from sta.log.

    Each corner's section runs from '== corner NAME' to '== end corner NAME';
    one left open means that session stopped early."""
    corners = {}
    corner = None
    for line in text.splitlines():
        section = SECTION.match(line)
        if section:
            ending, name = section.groups()
            if ending:
                if name != corner:
                    raise MeasureError(f"sta.log: '{line}' closes no open section")
                corner = None
            else:
                if corner is not None:
                    raise MeasureError(f"sta.log: corner {corner} has no end")
                if name in corners:
                    raise MeasureError(f"sta.log: corner {name} twice")
                corner = name
                corners[name] = {}
            continue
        if corner is None:
            continue
        if line.startswith("worst slack"):
            slack = SLACK.match(line)
            if not slack:
                raise MeasureError(f"sta.log, {corner}: garbled line '{line}'")
            check = "setup" if slack.group(1) == "max" else "hold"
            if check in corners[corner]:
                raise MeasureError(f"sta.log, {corner}: {check} slack twice")
            corners[corner][check] = number(slack.group(2), f"sta.log, {corner} {check} slack")
        elif line.startswith("Total") and "%" in line:
            power = POWER_TOTAL.match(line)
            if not power:
                raise MeasureError(f"sta.log, {corner}: garbled line '{line}'")
            corners[corner]["power_mw"] = number(power.group(4), f"sta.log, {corner} power") * 1e3
    if corner is not None:
        raise MeasureError(f"sta.log: corner {corner} has no end, the STA run stopped early")
    for name in TIMED_CORNERS:
        for key in ("setup", "hold"):
            if key not in corners.get(name, {}):
                raise MeasureError(f"sta.log: no {key} slack at corner {name}")
    return corners


def read_flow_power(text):
    """Per corner: total power (mW) of the flow's own report_power in 6_finish.rpt,
    at the flow's default activity (0.1 toggles a cycle on every input)."""
    powers = {}
    corner = None
    for line in text.splitlines():
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
            if corner in powers or not corner:
                raise MeasureError(f"6_finish.rpt: garbled line '{line}'")
        elif corner is not None and line.startswith("Total") and "%" in line:
            power = POWER_TOTAL.match(line)
            if not power:
                raise MeasureError(f"6_finish.rpt, {corner}: garbled line '{line}'")
            powers[corner] = number(power.group(4), f"6_finish.rpt, {corner} power") * 1e3
            corner = None
    for name in TIMED_CORNERS:
        if name not in powers:
            raise MeasureError(f"6_finish.rpt: no power at corner {name}")
    return powers


def worst_slacks(corners):
    """Worst setup and hold slack (ns) over the timed corners."""
    return (min(corners[name]["setup"] for name in TIMED_CORNERS),
            min(corners[name]["hold"] for name in TIMED_CORNERS))


def read_metrics(path, keys):
    """The named metrics of one of the flow's json files."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    values = {}
    for key in keys:
        if key not in metrics:
            raise MeasureError(f"{path}: no {key}")
        values[key] = number(str(metrics[key]), f"{path} {key}")
    return values


def figures(run):
    """All figures of one run folder."""
    run = Path(run)
    try:
        sta = read_sta((run / "sta.log").read_text())
    except OSError as error:
        raise MeasureError(f"sta.log: {error}") from None
    setup, hold = worst_slacks(sta)
    route = read_metrics(run / DESIGN / "5_2_route.json", ["detailedroute__route__drc_errors"])
    final = read_metrics(run / DESIGN / "6_report.json",
                         ["finish__design__core__area", "finish__design__die__area",
                          "finish__design__instance__count__stdcell",
                          "finish__design__instance__count__class:tap_cell"])
    values = {"setup_slack_ns": setup, "hold_slack_ns": hold,
              "route_violations": int(route["detailedroute__route__drc_errors"])}
    for name in TIMED_CORNERS:
        values[f"setup_slack_{name}_ns"] = sta[name]["setup"]
        values[f"hold_slack_{name}_ns"] = sta[name]["hold"]
    values["core_area_um2"] = final["finish__design__core__area"]
    values["die_area_um2"] = final["finish__design__die__area"]
    # placed standard cells, without well taps and fill
    values["cell_count"] = int(final["finish__design__instance__count__stdcell"]
                               - final["finish__design__instance__count__class:tap_cell"])
    if "power_mw" not in sta.get("tt", {}):
        raise MeasureError("sta.log: no power at corner tt")
    values["power_tt_mw"] = sta["tt"]["power_mw"]
    try:
        flow_power = read_flow_power((run / REPORTS / "6_finish.rpt").read_text())
    except OSError as error:
        raise MeasureError(f"6_finish.rpt: {error}") from None
    for name in TIMED_CORNERS:
        values[f"flow_power_{name}_mw"] = flow_power[name]
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m measure.flow RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

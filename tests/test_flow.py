# ---------------------------------------------------------------------------
# test_flow.py  known answers for the encoder flow's figures (measure/flow.py)
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from measure import flow
from measure.errors import MeasureError

CASES = Path(__file__).parent / "cases"


def section(corner, setup, hold, power_w="1.31e-03"):
    return (f"== corner {corner}\n"
            f"worst slack max {setup}\n"
            f"worst slack min {hold}\n"
            f"Total                  9.99e-04   3.09e-04   1.33e-10   {power_w} 100.0%\n"
            f"== end corner {corner}\n")


def test_known_report():
    # sta.log of a routed run: slow setup 0.2297 (therm to the falling-edge
    # register), fast hold 0.2657 (one_hot to code)
    corners = flow.read_sta((CASES / "flow_sta.txt").read_text())
    assert corners["slow"] == {"setup": 0.2297, "hold": 0.8574, "power_mw": pytest.approx(1.31)}
    assert corners["fast"] == {"setup": 0.4998, "hold": 0.2657, "power_mw": pytest.approx(2.00)}
    assert corners["tt"]["power_mw"] == pytest.approx(1.72)
    assert flow.worst_slacks(corners) == (0.2297, 0.2657)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_slow_and_fast_in_either_order(order):
    values = {"slow": ("-0.120", "0.500"), "fast": ("0.300", "0.020")}
    text = "".join(section(name, *values[name]) for name in order)
    text += section("tt", "-9.0", "-9.0")  # typical gives power only, never the slack
    assert flow.worst_slacks(flow.read_sta(text)) == (-0.12, 0.02)


def test_missing_corner_fails():
    with pytest.raises(MeasureError, match="corner fast"):
        flow.read_sta(section("slow", "0.2", "0.3") + section("tt", "0.4", "0.4"))


def test_missing_slack_line_fails():
    text = section("slow", "0.2", "0.3") + section("fast", "0.2", "0.3").replace("worst slack min 0.3\n", "")
    with pytest.raises(MeasureError, match="no hold slack at corner fast"):
        flow.read_sta(text)


def test_unended_section_fails():
    text = section("slow", "0.2", "0.3") + section("fast", "0.2", "0.3").replace("== end corner fast\n", "")
    with pytest.raises(MeasureError, match="no end"):
        flow.read_sta(text)


@pytest.mark.parametrize("line", ["worst slack max 0.2x97", "worst slack max", "worst slack max INF",
                                  "worst slack max 0.2 ns"])
def test_garbled_slack_fails(line):
    text = section("slow", "0.2", "0.3").replace("worst slack max 0.2", line) + section("fast", "0.2", "0.3")
    with pytest.raises(MeasureError):
        flow.read_sta(text)


def test_garbled_power_fails():
    text = section("slow", "0.2", "0.3", power_w="1.3e-03x") + section("fast", "0.2", "0.3")
    with pytest.raises(MeasureError, match="not a number"):
        flow.read_sta(text)


def test_flow_power_known_report():
    # the flow's own report_power in 6_finish.rpt, default activity
    powers = flow.read_flow_power((CASES / "flow_finish_power.txt").read_text())
    assert powers == {"slow": pytest.approx(0.891), "fast": pytest.approx(1.34)}


def test_flow_power_missing_corner_fails():
    text = (CASES / "flow_finish_power.txt").read_text().replace("Corner: fast", "Corner: typical")
    with pytest.raises(MeasureError, match="no power at corner fast"):
        flow.read_flow_power(text)


def run_folder(tmp_path, route=None, final=None):
    logs = tmp_path / flow.DESIGN
    logs.mkdir(parents=True)
    (tmp_path / flow.REPORTS).mkdir(parents=True)
    (tmp_path / flow.REPORTS / "6_finish.rpt").write_text((CASES / "flow_finish_power.txt").read_text())
    (tmp_path / "sta.log").write_text((CASES / "flow_sta.txt").read_text())
    (logs / "5_2_route.json").write_text(json.dumps(route if route is not None else
                                                    {"detailedroute__route__drc_errors": 0}))
    (logs / "6_report.json").write_text(json.dumps(final if final is not None else {
        "finish__design__core__area": 3716.06, "finish__design__die__area": 4439.56,
        "finish__design__instance__count__stdcell": 165,
        "finish__design__instance__count__class:tap_cell": 48}))
    return tmp_path


def test_run_folder_figures(tmp_path, capsys):
    assert flow.main([str(run_folder(tmp_path))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["setup_slack_ns"] == "0.2297"
    assert printed["hold_slack_ns"] == "0.2657"
    assert printed["route_violations"] == "0"
    assert printed["cell_count"] == "117"
    assert printed["power_tt_mw"] == "1.7200"
    assert printed["flow_power_fast_mw"] == "1.3400"


def test_missing_route_metric_prints_nothing(tmp_path, capsys):
    assert flow.main([str(run_folder(tmp_path, route={"detailedroute__route__wirelength": 1}))]) == 1
    assert capsys.readouterr().out == ""


def test_missing_sta_log_prints_nothing(tmp_path, capsys):
    (run_folder(tmp_path) / "sta.log").unlink()
    assert flow.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""

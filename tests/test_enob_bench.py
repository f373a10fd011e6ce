# ---------------------------------------------------------------------------
# test_enob_bench.py  power, encoder share and code comparison of enob
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy
import pytest

from measure import patterns, report
from measure.errors import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import enob  # noqa: E402

LOG = """lsb_mv = 5.000000e+01
fs_mv = 8.000000e+02
follower_gain = 9.300000e-01
v_dec_v = 1.100000e+00
supply_current      =  -1.200000e-02 from=  2.100000e-08 to=  4.476670e-07
supply_volts        =  1.800000e+00 from=  2.100000e-08 to=  4.476670e-07
encoder_current     =  5.000000e-04 from=  2.100000e-08 to=  4.476670e-07
"""


def table(flip=None):
    """Ideal codes of the enob sine at each period, the transistor encoder's
    copy with one sample changed (flip: index into the read samples)."""
    period = patterns.PERIOD
    count = patterns.LEAD_IN + report.ENOB_SETTLE + report.ENOB_SAMPLES + report.LATENCY + 4
    time = numpy.arange(0, count * period, period / 20)
    index = numpy.floor((time - patterns.FIRST_EDGE) / period).astype(int) - report.LATENCY
    phase = 2 * math.pi * enob.SINE_CYCLES / enob.SAMPLES * (index - patterns.LEAD_IN - report.ENOB_SETTLE)
    codes = numpy.clip(numpy.floor(8 + 8 * 10 ** (-1 / 20) * numpy.sin(phase)), 0, 15).astype(int)
    mine = codes.copy()
    if flip is not None:
        mine[index == patterns.LEAD_IN + report.ENOB_SETTLE + flip] ^= 1
    columns = {"time": time}
    for bit in range(4):
        columns[f"v(d{bit})"] = 1.8 * ((codes >> bit) & 1)
        columns[f"enc{bit}"] = 1.8 * ((mine >> bit) & 1)
    return columns


STOP = 61e-9


def test_power_and_encoder_share():
    found = enob.power_figures(LOG, table(), 1.8, STOP)
    assert found["power_mw"] == pytest.approx(21.6)
    assert found["encoder_power_mw"] == pytest.approx(0.9)
    assert found["power_window_converter_mw"] == pytest.approx(20.7)
    assert found["encoder_code_mismatches"] == 0
    # read times 32.7 ns + n x 3.33 ns before 61 ns
    assert found["encoder_codes_compared"] == 9


def test_record_without_the_encoder():
    found = enob.figures(LOG.replace("encoder_current", "other_current"), table(), 1.8)
    assert "power_mw" not in found
    assert found["power_converter_mw"] == pytest.approx(21.6)
    assert found["enob_bits"] > 3.8


def test_one_code_apart_is_counted():
    assert enob.power_figures(LOG, table(flip=5), 1.8, STOP)["encoder_code_mismatches"] == 1
    # a difference after the power deck's window is not read
    assert enob.power_figures(LOG, table(flip=20), 1.8, STOP)["encoder_code_mismatches"] == 0


def test_failed_or_missing_measure_fails():
    with pytest.raises(MeasureError, match="encoder_current"):
        enob.power_figures(LOG.replace("5.000000e-04", "failed"), table(), 1.8, STOP)
    with pytest.raises(MeasureError, match="supply_volts"):
        enob.figures(LOG.replace("supply_volts", "supply_v"), table(), 1.8)


def test_wrong_sign_or_short_window_fails():
    with pytest.raises(MeasureError):
        enob.power_figures(LOG.replace("encoder_current     =  5", "encoder_current     =  -5"), table(), 1.8, STOP)
    with pytest.raises(MeasureError):
        enob.figures(LOG.replace("-1.200000e-02", "1.200000e-02"), table(), 1.8)
    with pytest.raises(MeasureError, match="only"):
        enob.power_figures(LOG, table(), 1.8, 40e-9)


def test_flow_power_is_read():
    assert enob.flow_power("* x\n.param encoder_flow_power_mw = 1.6800\n") == pytest.approx(1.68)
    with pytest.raises(MeasureError):
        enob.flow_power("* no parameter\n")


def test_fixture_places_the_encoder_inside_the_converter():
    text = enob.fixture(True)
    adc = text[text.index(".subckt adc"):text.index(".ends adc")]
    assert "vencoder_supply vdd vdd_encoder 0" in adc
    assert "encoder_routed" in adc and "aencoder" in adc
    assert "encoder_routed" not in enob.fixture(False)


def test_corner_params_follow_the_fixture():
    text = enob.fixture(False)
    environment = {"SIGNOFF_RANGE_MV": "400", "SIGNOFF_VCM": "0.22", "SIGNOFF_CORNER": "slow"}
    assert enob.corner_params(text, environment) == [".param range_mv = 400", ".param vcm = 0.22"]
    assert enob.corner_params(text, {"SIGNOFF_CORNER": "tt"}) == []


def test_deck_carries_the_corner_range_after_the_fixture(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("SIGNOFF_RANGE_MV", "400")
    monkeypatch.setenv("SIGNOFF_VCM", "0.18")
    lines = enob.deck(False).splitlines()
    last = {name: max(index for index, line in enumerate(lines) if line.startswith(f".param {name} "))
            for name in ("range_mv", "vcm")}
    assert lines[last["range_mv"]] == ".param range_mv = 400"
    assert lines[last["vcm"]] == ".param vcm = 0.18"
    assert last["range_mv"] > lines.index(".param range_v  = {range_mv > 600 ? vdd : 0}")


def test_cycles_come_from_the_environment_and_must_be_coherent(monkeypatch):
    assert enob.sine_cycles({}) == 63
    assert enob.sine_cycles({"ENOB_CYCLES": "33"}) == 33
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    assert "sin(0 7.130008 7.73438e+07 0 0 10)" in enob.deck(False, cycles=33)
    assert "sin(0 7.130008 1.47656e+08 0 0 10)" in enob.deck(False)
    for bad in ("32", "64", "x", "", "70"):
        with pytest.raises(MeasureError):
            enob.sine_cycles({"ENOB_CYCLES": bad})


def test_figures_use_the_records_cycle_count():
    # a 33-cycle ideal record reads its own resolution at 33 cycles and much less at 63
    period = patterns.PERIOD
    start = patterns.LEAD_IN + report.ENOB_SETTLE
    count = start + report.ENOB_SAMPLES + report.LATENCY + 4
    time = numpy.arange(0, count * period, period / 4) + period / 8
    index = numpy.floor((time - patterns.FIRST_EDGE) / period).astype(int) - report.LATENCY
    phase = 2 * math.pi * 33 / enob.SAMPLES * (index - start)
    code = numpy.clip(numpy.floor(7.13 * numpy.sin(phase + 0.3)) + 8, 0, 15).astype(int)
    table = {"time": list(time)} | {f"v(d{bit})": list(1.8 * ((code >> bit) & 1)) for bit in range(4)}
    assert report.enob_figures(table, 1.8, 33)["enob_bits"] > 3.8
    assert report.enob_figures(table, 1.8, 63)["enob_bits"] < 1

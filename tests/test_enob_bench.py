# ---------------------------------------------------------------------------
# test_enob_bench.py  enob: record figures, the encoder deck, its codes and power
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
    """Ideal codes of the enob sine at each period (the record's d_cosim outputs)."""
    period = patterns.PERIOD
    count = patterns.LEAD_IN + report.ENOB_SETTLE + report.ENOB_SAMPLES + report.LATENCY + 4
    time = numpy.arange(0, count * period, period / 20)
    index = numpy.floor((time - patterns.FIRST_EDGE) / period).astype(int) - report.LATENCY
    phase = 2 * math.pi * enob.SINE_CYCLES / enob.SAMPLES * (index - patterns.LEAD_IN - report.ENOB_SETTLE)
    codes = numpy.clip(numpy.floor(8 + 8 * 10 ** (-1 / 20) * numpy.sin(phase)), 0, 15).astype(int)
    columns = {"time": time}
    for bit in range(4):
        columns[f"v(d{bit})"] = 1.8 * ((codes >> bit) & 1)
    return columns


def encoder_table(shift=23, wrong=None, stuck_bit=None):
    """The encoder deck's outputs: each sample's ideal code from 0.5 ns after
    the rising edge LATENCY cycles on; wrong: a compared sample read one code off."""
    period = patterns.PERIOD
    time = numpy.arange(0, enob.encoder_stop_s(), period / 20)
    sample = numpy.floor((time - patterns.FIRST_EDGE - 0.5e-9) / period).astype(int) - report.LATENCY
    codes = numpy.array([sum(enob.thermometer(enob.level(shift + k))) if k >= 0 else 0 for k in sample])
    if wrong is not None:
        codes[sample == wrong] ^= 1
    columns = {"time": time}
    for bit in range(4):
        level = (codes >> bit) & 1
        columns[f"enc{bit}"] = 1.8 * (numpy.zeros_like(level) if bit == stuck_bit else level)
    return columns


ENCODER_LOG = """encoder_current     =  -4.000000e-04 from=  1.433333e-08 to=  9.433333e-08
pins_current        =  -1.100000e-03 from=  1.433333e-08 to=  9.433333e-08
pins_ref_current    =  -1.000000e-03 from=  1.433333e-08 to=  9.433333e-08
"""


def test_record_without_the_encoder():
    found = enob.figures(LOG.replace("encoder_current", "other_current"), table(), 1.8)
    assert "power_mw" not in found
    assert found["power_converter_mw"] == pytest.approx(21.6)
    assert found["enob_bits"] > 3.8


def test_failed_or_missing_measure_fails():
    with pytest.raises(MeasureError, match="encoder_current"):
        enob.encoder_figures(ENCODER_LOG.replace("-4.000000e-04", "failed"), encoder_table(), 1.8, 23)
    with pytest.raises(MeasureError, match="pins_ref_current"):
        enob.encoder_figures(ENCODER_LOG.replace("pins_ref_current", "pins_other"), encoder_table(), 1.8, 23)
    with pytest.raises(MeasureError, match="supply_volts"):
        enob.figures(LOG.replace("supply_volts", "supply_v"), table(), 1.8)


def test_wrong_sign_fails():
    with pytest.raises(MeasureError):
        enob.figures(LOG.replace("-1.200000e-02", "1.200000e-02"), table(), 1.8)
    with pytest.raises(MeasureError, match="pins"):
        # the unloaded drivers taking more than the loaded ones
        enob.encoder_figures(ENCODER_LOG.replace("-1.100000e-03", "-0.900000e-03"), encoder_table(), 1.8, 23)
    with pytest.raises(MeasureError, match="takes"):
        enob.encoder_figures(ENCODER_LOG.replace("-4.000000e-04", "4.000000e-04"), encoder_table(), 1.8, 23)


# ---- the encoder deck ------------------------------------------------------------
def test_thermometer_of_an_ideal_flash():
    assert enob.thermometer(-7.5) == [0] * 15
    assert enob.thermometer(-7.0) == [1] + [0] * 14
    assert sum(enob.thermometer(0.2)) == 8 == patterns.expected_code(0.2)
    assert enob.thermometer(6.99) == [1] * 14 + [0]
    assert enob.thermometer(7.2) == [1] * 15


def test_toggle_rates_of_the_record_and_of_its_first_window():
    assert enob.toggle_rate([[0, 0], [1, 0], [1, 1], [1, 1]]) == pytest.approx(2 / 6)
    with pytest.raises(MeasureError):
        enob.toggle_rate([[0, 1]])
    # the record's 128 read samples, and its edges from 21 to 61 ns (samples 6 to 17)
    assert enob.record_rate() == pytest.approx(0.6073, abs=1e-4)
    words = [enob.thermometer(enob.level(k)) for k in range(5, 18)]
    assert enob.toggle_rate(words) == pytest.approx(0.50)


def test_window_matches_the_record():
    shift, window, record = enob.choose_shift()
    assert abs(window - record) <= enob.RATE_TOLERANCE
    assert window == pytest.approx(enob.window_rate(shift))
    assert abs(enob.window_rate(0) - record) > abs(window - record)


def test_compared_codes_pass():
    expected = [sum(enob.thermometer(enob.level(23 + k))) for k in enob.compared_samples()]
    assert enob.check_codes(expected, expected) == 24
    found = enob.encoder_figures(ENCODER_LOG, encoder_table(), 1.8, 23)
    assert found["encoder_core_mw"] == pytest.approx(0.72)
    assert found["encoder_pins_mw"] == pytest.approx(0.18)
    assert found["encoder_power_mw"] == pytest.approx(0.90)
    assert found["encoder_codes_compared"] == 24


def test_a_wrong_code_fails_the_power_run():
    # R35: one code off, in the first compared sample and in the last
    for sample in (1, 24):
        with pytest.raises(MeasureError, match="1 wrong codes"):
            enob.encoder_figures(ENCODER_LOG, encoder_table(wrong=sample), 1.8, 23)
    with pytest.raises(MeasureError, match="1 wrong codes"):
        enob.check_codes([7, 8, 6], [7, 9, 6])
    with pytest.raises(MeasureError, match="codes read"):
        enob.check_codes([7, 8, 6], [7, 8])


def test_too_few_codes_or_a_still_bit_fails():
    codes = [7, 8] * 12
    assert enob.check_codes(codes, codes) == 24
    with pytest.raises(MeasureError, match="fewer than 24"):
        enob.check_codes(codes[:23], codes[:23])
    with pytest.raises(MeasureError, match="bit 3 never moves"):
        enob.check_codes(list(range(8)) * 3, list(range(8)) * 3)
    with pytest.raises(MeasureError, match="wrong"):
        enob.encoder_figures(ENCODER_LOG, encoder_table(stuck_bit=3), 1.8, 23)


def test_encoder_deck_drives_the_pins_from_measured_supplies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    text = enob.encoder_deck(23, 1.8)
    assert "xencoder clkd rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 code0 code1 code2 code3" \
           " vdd_encoder 0 encoder_routed" in text
    assert "xclock clk clki clkd vdd_pins 0 clkbuf" in text
    assert "xclock_ref clk clki_ref clkd_ref vdd_pins_ref 0 clkbuf" in text
    assert "xlatch14 sn14 rn14 q14 qb14 vdd_pins 0 srlatch" in text
    assert "xlatch_ref14 sn14 rn14 q_ref14 qb_ref14 vdd_pins_ref 0 srlatch" in text
    assert "encoder_routed" not in enob.deck().split("* enob")[0]
    # sample 1 (the record's 24) reads 7: set on therm[6], reset on therm[7]
    assert sum(enob.thermometer(enob.level(24))) == 7
    first_low = 1e9 * (enob.edge(1) + enob.DECIDE_NS * 1e-9 + enob.PIN_EDGE_NS * 1e-9)
    for node, low in (("sn6", True), ("rn6", False), ("sn7", False), ("rn7", True)):
        source = text[text.index(f"v{node} {node} 0 pwl("):]
        source = source[:source.index("+ )")].replace("\n+ ", " ")
        assert (f" {first_low:.6f}n 0.000000" in source) == low, node


def test_power_run_prints_no_figure_on_a_wrong_code(monkeypatch, tmp_path, capsys):
    # R35: the bench exits non-zero and prints no figure
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    netlist = tmp_path / "encoder_routed.spice"
    netlist.write_text(".param encoder_flow_power_mw = 1.6800\n")
    monkeypatch.setattr(enob, "ENCODER_NETLIST", netlist)

    def write(columns, path):
        names = list(columns)
        rows = numpy.column_stack([columns[name] for name in names])
        path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows))

    def run(wrong):
        def fake(folder, name, text):
            if name == "run":
                write(table(), folder / "codes.txt")
                return LOG
            write(encoder_table(wrong=wrong), folder / "encoder_codes.txt")
            return ENCODER_LOG
        monkeypatch.setattr(enob.simulate, "run_deck", fake)
        return enob.main()

    assert run(None) == 0
    out = capsys.readouterr().out
    assert "power_mw = 22.5\n" in out and "encoder_power_mw = 0.9\n" in out
    assert "power_converter_mw = 21.6\n" in out and "encoder_flow_power_mw = 1.68\n" in out
    assert run(5) == 1
    captured = capsys.readouterr()
    assert "wrong codes" in captured.err and "power_mw" not in captured.out


def test_flow_power_is_read():
    assert enob.flow_power("* x\n.param encoder_flow_power_mw = 1.6800\n") == pytest.approx(1.68)
    with pytest.raises(MeasureError):
        enob.flow_power("* no parameter\n")


def test_corner_params_follow_the_fixture():
    text = enob.fixture()
    environment = {"SIGNOFF_RANGE_MV": "400", "SIGNOFF_VCM": "0.22", "SIGNOFF_CORNER": "slow"}
    assert enob.corner_params(text, environment) == [".param range_mv = 400", ".param vcm = 0.22"]
    assert enob.corner_params(text, {"SIGNOFF_CORNER": "tt"}) == []


def test_deck_carries_the_corner_range_after_the_fixture(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("SIGNOFF_RANGE_MV", "400")
    monkeypatch.setenv("SIGNOFF_VCM", "0.18")
    lines = enob.deck().splitlines()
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
    assert "sin(0 7.130008 7.73438e+07 0 0 10)" in enob.deck(33)
    assert "sin(0 7.130008 1.47656e+08 0 0 10)" in enob.deck()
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

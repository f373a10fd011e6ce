# ---------------------------------------------------------------------------
# test_encoder_bench.py  the encoder command bench reads its runs strictly
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

from measure.errors import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import encoder as encoder_bench  # noqa: E402

FUNCTION_LOG = """\
class single_flip: 240 words, 0 failures, 0 words coded by the OR of run tops, not the count of ones
words = 40728
failures = 0
benches/encoder/encoder_tb.sv:168: $finish called at 135764656 (1ps)
"""

RESET_LOG = """\
cycle 2: code unknown
cycles = 26
unknown_outputs = 1
failures = 0
benches/encoder/encoder_reset_tb.sv:140: $finish called at 86658 (1ps)
"""

RESET_NAMES = ("cycles", "unknown_outputs", "failures")


# ---- summary lines ---------------------------------------------------------------

def test_known_good_logs_give_their_values():
    assert encoder_bench.summary(FUNCTION_LOG, ("words", "failures")) == {"words": 40728, "failures": 0}
    assert encoder_bench.summary(RESET_LOG, RESET_NAMES) == {"cycles": 26, "unknown_outputs": 1, "failures": 0}


def test_a_garbled_line_fails():
    for garbled in ("failures = x", "failures = -1", "failures = 1.5", "failures =", "failures = 3 4"):
        with pytest.raises(MeasureError):
            encoder_bench.summary(FUNCTION_LOG.replace("failures = 0", garbled), ("words", "failures"))


def test_a_missing_or_repeated_line_fails():
    with pytest.raises(MeasureError):
        encoder_bench.summary(RESET_LOG.replace("unknown_outputs = 1\n", ""), RESET_NAMES)
    with pytest.raises(MeasureError):
        encoder_bench.summary(FUNCTION_LOG + "failures = 0\n", ("words", "failures"))
    with pytest.raises(MeasureError):
        encoder_bench.summary("", ("words", "failures"))


def test_an_error_line_fails_even_with_a_summary():
    for line in ("error: 40000 words checked of 40728", "FATAL: encoder_tb.sv:170: ", "Segmentation fault"):
        with pytest.raises(MeasureError):
            encoder_bench.summary(line + "\n" + FUNCTION_LOG, ("words", "failures"))


# ---- runs ------------------------------------------------------------------------

def test_a_failed_compile_prints_no_figure(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "encoder.sv"
    broken.write_text((ROOT / "rtl" / "encoder.sv").read_text().replace("endmodule", ""))
    monkeypatch.setattr(encoder_bench, "RTL", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert encoder_bench.main() == 1
    assert "=" not in capsys.readouterr().out


def test_a_run_out_of_time_fails(tmp_path):
    with pytest.raises(MeasureError):
        encoder_bench.bench(tmp_path, "encoder_reset_tb", timeout=0.001)


def test_the_reset_test_counts_a_synchronous_output_reset(tmp_path):
    """code without its asynchronous reset stays unknown while clk is undriven."""
    text = (ROOT / "rtl" / "encoder.sv").read_text()
    synchronous = text.replace("""    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) code <= '0;""", """    always_ff @(posedge clk) begin
        if (!rst_n) code <= '0;""")
    assert synchronous != text
    rtl = tmp_path / "encoder.sv"
    rtl.write_text(synchronous)
    assert encoder_bench.bench(tmp_path, "encoder_reset_tb", rtl)["unknown_outputs"] > 0
    assert encoder_bench.bench(tmp_path, "encoder_reset_tb")["unknown_outputs"] == 0

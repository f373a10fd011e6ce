# ---------------------------------------------------------------------------
# test_block_power.py  supply split of the enob deck
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import block_power  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

DECK = """* enob
.subckt comparator a b c d clk vbn q vdd vss
xpreamp a b c d preampp preampn vbn vdd vss preamp
.ends comparator
.subckt adc inp inn clk rst_n range ibias d0 d1 d2 d3 vdd vss
xbias ibias vbn vbp vdd vss bias
xclock clk clki clkd vdd vss clkbuf
xref inp inn p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vbp range vdd vss refnet
xbank p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 clki vbn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 vdd vss bank
aencoder [q0] [d0] encoder
.ends adc
.model encoder d_cosim
.control
tran 50p 460n
.endc
.end
"""


def log(total_ma, refnet_ma, bank_ma, preamps_ma, clock_ma, bias_ma):
    values = {"total": -total_ma, "refnet": refnet_ma, "bank": bank_ma, "preamps": preamps_ma,
              "clock": clock_ma, "bias": bias_ma}
    return "\n".join(f"i_{name} = {value * 1e-3:.6e} from= 2.0e-08 to= 4.0e-08" for name, value in values.items()) + \
        "\nvolts = 1.8\n"


def test_split_moves_every_supply():
    deck = block_power.split_deck(DECK, 0.05)
    for node in ("vdd_pre", "vdd_bias", "vdd_clock", "vdd_ref", "vdd_bank"):
        assert deck.count(f" {node} ") >= 1
    assert "aencoder" not in deck and "d_cosim" not in deck
    assert "tran 50p 40n" in deck and "460n" not in deck
    assert "alter vlsb dc = 0.05" in deck


def test_split_needs_each_line_once():
    with pytest.raises(MeasureError):
        block_power.split_deck(DECK.replace("xclock clk clki clkd vdd vss clkbuf", "xclock clk clki clkd vdd2 vss clkbuf"), 0.05)


def test_powers_known_split():
    found = block_power.powers(log(11.0, 8.0, 2.5, 2.0, 0.4, 0.08))
    assert found["refnet"] == pytest.approx(14.4)
    assert found["preamps"] == pytest.approx(3.6)
    assert found["StrongARMs, buffers, SR latches"] == pytest.approx(0.9)
    assert found["bias cell with I_BIAS"] == pytest.approx((0.08 + 0.02) * 1.8)
    assert sum(found.values()) == pytest.approx(11.0 * 1.8)


def test_powers_missing_block_fails():
    with pytest.raises(MeasureError):
        block_power.powers(log(11.5, 8.0, 2.5, 2.0, 0.4, 0.08))


def test_powers_garbled_fails():
    with pytest.raises(MeasureError):
        block_power.powers(log(11.0, 8.0, 2.5, 2.0, 0.4, 0.08).replace("i_clock = ", "i_clock = x"))


def test_powers_with_the_encoder():
    # the transistor encoder's 0.9 mA is its own share, not left over
    text = log(11.9, 8.0, 2.5, 2.0, 0.4, 0.08) + "i_encoder = 9.000000e-04 from= 2.0e-08 to= 4.0e-08\n"
    found = block_power.powers(text)
    assert found["encoder (routed, transistors)"] == pytest.approx(0.9 * 1.8)
    assert sum(found.values()) == pytest.approx(11.9 * 1.8)
    with pytest.raises(MeasureError):
        block_power.powers(log(11.9, 8.0, 2.5, 2.0, 0.4, 0.08))


def test_split_measures_the_encoder():
    deck = DECK.replace(".ends adc", "vencoder_supply vdd vdd_encoder 0\n.ends adc")
    assert "i(v.xadc.vencoder_supply)" in block_power.split_deck(deck, 0.05)
    assert "vencoder_supply" not in block_power.split_deck(DECK, 0.05)

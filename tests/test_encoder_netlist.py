# ---------------------------------------------------------------------------
# test_encoder_netlist.py  routed encoder to SPICE on a small case
# ---------------------------------------------------------------------------
import os
import re
from pathlib import Path

import pytest

from measure import encoder_netlist, kit_cells
from measure.errors import MeasureError

CASE = Path(__file__).parent / "cases" / "encoder_netlist"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """The case's cells as Magic extracts them from the kit's layouts (measure/kit_cells.py)."""
    _, library = kit_cells.build((CASE / "routed.v").read_text(), (CASE / "routed.def").read_text(),
                                 KIT.read_text(), tmp_path_factory.mktemp("magic"))
    return library


@pytest.fixture
def texts(cells):
    return [(CASE / name).read_text() for name in ("routed.v", "routed.def", "routed.spef")] + [cells]


def build(verilog, def_text, spef, cells):
    return encoder_netlist.build(verilog, def_text, spef, cells, 1.68)


def subcircuit(text):
    return re.search(r"(?ms)^\.subckt encoder_routed .*?^\.ends encoder_routed", text)[0]


def test_known_case(texts):
    text, counts = build(*texts)
    # buf_2 6 devices (twice), dfrtp_1 28, clkbuf_16 40, clkinv_1 3, decap_3 2
    assert counts["transistors"] == 85
    assert counts["cells"] == 5
    assert counts["decap cells"] == 1
    assert counts["fill and tap cells (no device)"] == 2
    body = subcircuit(text)
    # kit order CLK D RESET_B VGND VNB VPB VPWR Q, the body pins on the supplies
    assert "xcode_0__DFF_PN0_ clknet_0_clk net1 rst_n vgnd vgnd vpwr vpwr one_hot_0 sky130_fd_sc_hd__dfrtp_1" in body
    assert "xinput1 therm_0 vgnd vgnd vpwr vpwr net1 sky130_fd_sc_hd__buf_2" in body
    # the clock-tree load lists only its input: its output is left open
    assert "xclkload0 clknet_0_clk vgnd vgnd vpwr vpwr open_clkload0_Y sky130_fd_sc_hd__clkinv_1" in body
    assert "xDECAP_1 vgnd vgnd vpwr vpwr sky130_fd_sc_hd__decap_3" in body
    assert "FILLER" not in body and "TAP_1" not in body
    # SPEF totals in pF to femtofarads, escaped names matched
    assert "cw_net1 net1 vgnd 2.0000f" in body
    assert "cw_one_hot_0 one_hot_0 vgnd 1.5000f" in body
    assert "cw_therm_0 therm_0 vgnd 0.2500f" in body
    assert "cw_code_0 code_0 vgnd 3.0000f" in body
    assert ".param encoder_flow_power_mw = 1.6800" in text


def test_extracted_mos_is_kept_and_a_kit_mos_refused():
    line = "X5 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15"
    assert encoder_netlist.extracted_mos(line) == line
    with pytest.raises(MeasureError, match="not an extracted MOS"):
        encoder_netlist.extracted_mos("X5 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u")
    with pytest.raises(MeasureError, match="not read"):
        encoder_netlist.extracted_mos(line.replace("ad=0.1092", "ad=lots"))
    assert encoder_netlist.capacitor("C3 VGND a_59_75# 0.12042f") == "C3 VGND a_59_75# 0.12042f"
    with pytest.raises(MeasureError, match="capacitor"):
        encoder_netlist.capacitor("C3 VGND a_59_75# 0.12042")


def test_kit_spice_cells_are_refused(texts):
    verilog, def_text, spef, _ = texts
    with pytest.raises(MeasureError, match="not an extracted MOS"):
        build(verilog, def_text, spef, KIT.read_text())


def test_every_mos_has_junctions_and_cells_their_wiring(texts):
    text, _ = build(*texts)
    mos = [line for line in text.splitlines() if "sky130_fd_pr__" in line and "fet_" in line]
    assert len(mos) == 6 + 28 + 40 + 3 + 2
    assert all({word.split("=")[0] for word in line.split()[6:]} == {"w", "l", "ad", "as", "pd", "ps"}
               for line in mos)
    dfrtp = re.search(r"(?ms)^\.subckt sky130_fd_sc_hd__dfrtp_1 .*?^\.ends", text)[0]
    internal = [line for line in dfrtp.splitlines() if line.startswith("C")]
    # the clock's internal phases carry over a femtofarad each
    assert sum(float(line.split()[3][:-1]) for line in internal if "a_27_47#" in line) > 1.0


def test_femtofarad_unit(texts):
    verilog, def_text, spef, kit = texts
    text, _ = build(verilog, def_text, spef.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"), kit)
    assert "cw_net1 net1 vgnd 0.0020f" in text


def test_net_without_capacitance_fails(texts):
    verilog, def_text, spef, kit = texts
    with pytest.raises(MeasureError, match="no capacitance for net net1"):
        build(verilog, def_text, spef.replace("*D_NET *1 0.002", "*D_NET *9 0.002").replace("*1 net1", "*9 netX"), kit)


def test_unconnected_input_fails(texts):
    verilog, def_text, spef, kit = texts
    with pytest.raises(MeasureError, match="input RESET_B"):
        build(verilog.replace(".RESET_B(rst_n),", ""), def_text, spef, kit)


def test_unplaced_or_unknown_cells_fail(texts):
    verilog, def_text, spef, kit = texts
    with pytest.raises(MeasureError, match="not placed"):
        build(verilog, def_text.replace("- output1 ", "- output9 "), spef, kit)
    odd = def_text.replace("sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__inv_1")
    with pytest.raises(MeasureError, match="neither fill, tap nor decap"):
        build(verilog, odd, spef, kit)


def test_garbled_inputs_fail(texts):
    verilog, def_text, spef, kit = texts
    with pytest.raises(MeasureError):
        build("module encoder (clk); input clk; endmodule", def_text, spef, kit)
    with pytest.raises(MeasureError, match="C_UNIT"):
        build(verilog, def_text, spef.replace("*C_UNIT 1 PF", ""), kit)
    with pytest.raises(MeasureError, match="not a number"):
        build(verilog, def_text, spef.replace("*D_NET *2 0.0015", "*D_NET *2 lots"), kit)
    with pytest.raises(MeasureError, match="components read"):
        build(verilog, def_text.replace("COMPONENTS 8", "COMPONENTS 9"), spef, kit)

# ---------------------------------------------------------------------------
# test_kit_cells.py  extracted kit cells: clock energy of dfrtp_1, checks
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from measure import encoder_netlist, kit_cells, liberty
from measure.errors import MeasureError

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_SPICE = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LIBERTY_TT = KIT / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
MODELS = KIT / "libs.tech/ngspice/sky130.lib.spice"
CELL = "sky130_fd_sc_hd__dfrtp_1"
EDGE_PS = 50  # 0-100 % ramp: a 20-80 % transition of 30 ps, as the Liberty counts it
CYCLES = 4


def clock_deck(cell_text):
    """dfrtp_1 alone at tt, 27 C, 1.8 V: clock at 300 MHz, D low, RESET_B high;
    the supply's energy a cycle over CYCLES cycles after two of settling."""
    period_ns = 1e3 / 300
    start, stop = 1 + 2 * period_ns, 1 + (2 + CYCLES) * period_ns
    return "\n".join([
        "* dfrtp_1 clock-only energy",
        f".lib {MODELS} tt",
        ".temp 27",
        cell_text,
        "vdd vdd 0 1.8",
        f"vclk clk 0 pulse(0 1.8 1n {EDGE_PS}p {EDGE_PS}p {period_ns / 2 - EDGE_PS / 1e3:.6f}n {period_ns:.6f}n)",
        "vd d 0 0",
        "vreset reset_b 0 1.8",
        f"x1 clk d reset_b 0 0 vdd vdd q {CELL}",
        "cq q 0 1f",
        ".control", "set num_threads=1",
        f"tran 5p {stop + 0.1:.4f}n",
        f"meas tran supply_current avg i(vdd) from={start:.4f}n to={stop:.4f}n",
        ".endc", ".end", ""])


def test_dfrtp_clock_energy_within_ten_percent_of_liberty(tmp_path):
    for tool in ("magic", "ngspice"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on the PATH")
    kit = encoder_netlist.read_kit(KIT_SPICE.read_text())
    extracted = kit_cells.run_magic([CELL], tmp_path / "magic")
    cell_text = kit_cells.checked(CELL, extracted[CELL], kit)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (tmp_path / "clock.sp").write_text(clock_deck(cell_text))
    done = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    found = re.findall(r"(?m)^supply_current\s*=\s*(\S+)", log)
    assert done.returncode == 0 and len(found) == 1, log[-2000:]
    energy_pj = -float(found[0]) * 1.8 / 300e6 * 1e12
    rise, fall = liberty.pin_energy_pj(LIBERTY_TT.read_text(), CELL, "CLK", 0.6 * EDGE_PS / 1e3)
    assert 0.035 < rise + fall < 0.047  # the kit's tt figure, about 0.041 pJ
    assert energy_pj == pytest.approx(rise + fall, rel=0.10)


# ---- checks of an extracted cell against the kit's -----------------------------------
INV = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""
EXTRACTED = """.subckt sky130_fd_sc_hd__inv_1 A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
C0 Y A 0
C1 A VNB 0.3f
.ends
"""


def test_checked_cell_takes_the_kit_port_order_and_drops_zero_capacitors():
    text = kit_cells.checked("sky130_fd_sc_hd__inv_1", EXTRACTED, encoder_netlist.read_kit(INV))
    assert text.splitlines()[0] == ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
    assert "C1 A VNB 0.3f" in text and "C0 Y A" not in text


@pytest.mark.parametrize("change, message", [
    (("w=0.65", "w=0.42"), "devices differ"),
    ((" A Y VGND", " A Z VGND"), "ports"),
    (("C1 A VNB 0.3f", "C1 A VNB"), "capacitor"),
    (("C1 A VNB 0.3f", "X9 A VNB sky130_fd_pr__res_generic_po"), "not a MOS"),
])
def test_checked_cell_refuses_another_cell(change, message):
    with pytest.raises(MeasureError, match=message):
        kit_cells.checked("sky130_fd_sc_hd__inv_1", EXTRACTED.replace(*change), encoder_netlist.read_kit(INV))


def test_a_missing_extraction_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        kit_cells.checked("sky130_fd_sc_hd__inv_1", "* empty\n", encoder_netlist.read_kit(INV))
    with pytest.raises(MeasureError, match="no layout"):
        kit_cells.run_magic(["sky130_fd_sc_hd__nosuchcell_1"], Path("/tmp"))


def test_fill_cell_with_a_device_fails():
    case = Path(__file__).parent / "cases" / "encoder_netlist"
    kit = encoder_netlist.read_kit(KIT_SPICE.read_text())
    cells = kit_cells.used_cells((case / "routed.v").read_text(), (case / "routed.def").read_text(), kit)
    assert cells == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__clkinv_1",
                     "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__dfrtp_1"]
    kit["sky130_fd_sc_hd__fill_2"] = (["VGND", "VNB", "VPB", "VPWR"], ["X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8"])
    with pytest.raises(MeasureError, match="fill_2 is not empty"):
        kit_cells.used_cells((case / "routed.v").read_text(), (case / "routed.def").read_text(), kit)


# ---- Liberty reading -------------------------------------------------------------------
LIBERTY = """library (x) {
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("c") {
        pin ("CLK") {
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.05");
                    values("0.02, 0.04");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.05");
                    values("0.01, 0.03");
                }
            }
        }
    }
}
"""


def test_liberty_energy_interpolated_and_rise_apart_from_fall():
    assert liberty.pin_energy_pj(LIBERTY, "c", "CLK", 0.03) == (pytest.approx(0.02), pytest.approx(0.03))
    femto = LIBERTY.replace('"pf"', '"ff"')
    assert liberty.pin_energy_pj(femto, "c", "CLK", 0.01)[0] == pytest.approx(1e-5)


@pytest.mark.parametrize("change", [
    ('pin ("CLK")', 'pin ("D")'),
    ('values("0.01, 0.03")', 'values("0.01")'),
    ('values("0.01, 0.03")', 'values("0.01, x")'),
    ('capacitive_load_unit(1.0000000000, "pf");', ""),
    ("rise_power", "other_power"),
])
def test_liberty_garbled_fails(change):
    with pytest.raises(MeasureError):
        liberty.pin_energy_pj(LIBERTY.replace(*change), "c", "CLK", 0.03)
    with pytest.raises(MeasureError, match="outside"):
        liberty.pin_energy_pj(LIBERTY, "c", "CLK", 0.2)

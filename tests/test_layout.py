# ---------------------------------------------------------------------------
# test_layout.py  known answers for the parallel-finger merge
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_parallel  # noqa: E402
from merge_parallel import NetlistError  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8_lvt"


def netlist(*body):
    return ["* extracted", ".subckt cell a b c vdd vss", *body, ".ends cell"]


def devices(lines):
    return [line for line in lines if line.startswith(("XM", "CM", "X"))]


def test_suffixes():
    assert merge_parallel.value("2.28555k") == pytest.approx(2285.55)
    assert merge_parallel.value("4.81377e-14") == pytest.approx(4.81377e-14)
    assert merge_parallel.value("3meg") == pytest.approx(3e6)
    assert merge_parallel.value("1.5f") == pytest.approx(1.5e-15)


def test_fingers_in_either_orientation_merge_into_one_device():
    merged = merge_parallel.merge(netlist(
        f"X0 a b c vdd {PFET} ad=1 pd=4 as=2 ps=6 w=8 l=0.5",
        f"X1 c b a vdd {PFET} ad=3 pd=8 as=5 ps=10 w=8 l=0.5"))
    (device,) = devices(merged)
    sizes = merge_parallel.parameters(device.split()[6:])
    assert device.split()[1:6] == ["a", "b", "c", "vdd", PFET]
    assert (sizes["w"], sizes["nf"], sizes["l"]) == (16, 2, 0.5)
    assert (sizes["ad"], sizes["as"], sizes["pd"], sizes["ps"]) == (1 + 5, 2 + 3, 4 + 10, 6 + 8)


def test_other_gate_or_length_stays_apart():
    merged = merge_parallel.merge(netlist(
        f"X0 a b c vdd {PFET} ad=1 pd=4 as=1 ps=4 w=8 l=0.5",
        f"X1 a vss c vdd {PFET} ad=1 pd=4 as=1 ps=4 w=8 l=0.5",
        f"X2 a b c vdd {PFET} ad=1 pd=4 as=1 ps=4 w=8 l=0.6"))
    assert len(devices(merged)) == 3


def test_capacitors_on_one_pair_add_in_either_order():
    merged = merge_parallel.merge(netlist("C0 a b 1f", "C1 b a 2f", "C2 a vss 5f"))
    caps = {tuple(line.split()[1:3]): merge_parallel.value(line.split()[3]) for line in devices(merged)}
    assert caps == {("a", "b"): pytest.approx(3e-15), ("a", "vss"): pytest.approx(5e-15)}


def test_shorted_dummies_go_and_resistors_stay():
    merged = merge_parallel.merge(netlist(
        f"X0 vdd vdd vdd vdd {PFET} ad=1 pd=4 as=1 ps=4 w=8 l=0.5",
        "X1 vss vss vss sky130_fd_pr__res_high_po_5p73 l=3.58",
        "X2 a b vss sky130_fd_pr__res_high_po_5p73 l=3.58",
        "X3 a b vss sky130_fd_pr__res_high_po_5p73 l=3.58"))
    assert devices(merged) == ["X2 a b vss sky130_fd_pr__res_high_po_5p73 l=3.58",
                               "X3 a b vss sky130_fd_pr__res_high_po_5p73 l=3.58"]


@pytest.mark.parametrize("body", [
    [f"X0 a b c vdd {PFET} ad=1 pd=4 as=1 ps=4 w=eight l=0.5"],
    [f"X0 a b c vdd {PFET} ad=1 pd=4 as=1 ps=4 l=0.5"],
    ["C0 a b"],
    ["+ w=1"],
    ["R0 a b 1k"],
])
def test_garbled_elements_fail(body):
    with pytest.raises(NetlistError):
        merge_parallel.merge(netlist(*body))


def test_missing_ends_and_missing_file_fail(tmp_path):
    with pytest.raises(NetlistError):
        merge_parallel.merge(netlist()[:-1])
    assert merge_parallel.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1

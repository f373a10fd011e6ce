# ---------------------------------------------------------------------------
# kit_cells.py  sky130_fd_sc_hd cells of the routed encoder, from their layouts
# ---------------------------------------------------------------------------
"""Extracts each sky130_fd_sc_hd cell type that the routed encoder places
from the kit's Magic layout (libs.ref/sky130_fd_sc_hd/mag), capacitance only,
and writes them as one SPICE library for measure/encoder_netlist.py.

The kit's SPICE cells hold the devices' W and L alone: no junction areas and
no wiring capacitance. The extracted cells carry the devices' ad, as, pd, ps
and the capacitance of every internal net, coupling included. Each cell is
checked against the kit's SPICE cell: the same ports (written in the kit's
order) and the same devices by model, W and L.

usage: python3 -m measure.kit_cells FLOW_RUN KIT_SPICE OUTPUT
(OUTPUT: the library; Magic's files go into OUTPUT's folder, magic/)"""
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from . import encoder_netlist
from .errors import MeasureError

MAGIC_TIMEOUT_S = 300
MOS = encoder_netlist.MOS


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def used_cells(verilog, def_text, kit):
    """Cell types with devices that the routed netlist and its DEF place; the
    fill and well-tap cells must be empty in the kit's SPICE."""
    _, _, instances = encoder_netlist.read_verilog(verilog)
    cells = {cell for cell, _, _ in instances}
    for cell in set(encoder_netlist.read_def_cells(def_text).values()):
        if not encoder_netlist.NO_DEVICE.match(cell):
            cells.add(cell)
        elif kit.get(cell, (None, ["missing"]))[1]:
            raise MeasureError(f"kit: {cell} is not empty, or missing")
    return sorted(cells)


def magic_script(cells, layouts, folder):
    lines = ["drc off", "crashbackups stop"]
    for cell in cells:
        lines += [
            f"load {layouts / cell}.mag",
            "select top cell",
            f"extract path {folder}",
            "extract do capacitance",
            "extract do coupling",
            "extract no resistance",
            "extract all",
            "ext2spice lvs",
            "ext2spice cthresh 0",
            "ext2spice format ngspice",
            "ext2spice scale off",
            f"ext2spice -p {folder} -o {folder / cell}.spice",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def run_magic(cells, folder):
    """Magic over the kit's layouts of the cells: {cell: extracted SPICE text}."""
    if not cells:
        raise MeasureError("no cell to extract")
    magic = shutil.which("magic")
    if not magic:
        raise MeasureError("magic is not on the PATH")
    layouts = kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "mag"
    rc = kit_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    missing = [cell for cell in cells if not (layouts / f"{cell}.mag").is_file()]
    if missing or not rc.is_file():
        raise MeasureError(f"kit: no layout of {missing[:3]} or no magicrc under {kit_root()}")
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.spice").unlink(missing_ok=True)
    (folder / "extract.tcl").write_text(magic_script(cells, layouts, folder.resolve()))
    try:
        done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                              cwd=folder, capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"magic ran past {MAGIC_TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / "magic.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b", log):
        raise MeasureError(f"magic failed; see {folder}/magic.log")
    texts = {}
    for cell in cells:
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise MeasureError(f"magic wrote no {path.name}; see {folder}/magic.log")
        texts[cell] = path.read_text()
    return texts


def devices(body):
    """Counter of (model, w, l) of a cell's MOS lines in um (the kit's 420000u is 0.42)."""
    found = Counter()
    for line in body:
        words = line.split()
        if len(words) > 5 and MOS.match(words[5]):
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise MeasureError(f"'{line}' has no w or l")
            width, length = (encoder_netlist.number(sizes[key]) for key in ("w", "l"))
            found[(words[5], round(width, 4), round(length, 4))] += 1
    return found


def checked(cell, text, kit):
    """The extracted cell as one subcircuit with the kit's port order; its
    ports and devices must be the kit cell's."""
    cells = encoder_netlist.read_kit(text)
    if cell not in cells:
        raise MeasureError(f"the extraction of {cell} holds no subcircuit {cell}")
    ports, body = cells[cell]
    if cell not in kit:
        raise MeasureError(f"kit: no SPICE cell {cell}")
    kit_ports, kit_body = kit[cell]
    if sorted(ports) != sorted(kit_ports):
        raise MeasureError(f"{cell}: extracted ports {ports} are not the kit's {kit_ports}")
    kept = []
    for line in body:
        words = line.split()
        if words[0][0] in "Xx" and not MOS.match(words[5] if len(words) > 5 else ""):
            raise MeasureError(f"{cell}: extracted line '{line}' is not a MOS")
        if words[0][0] in "Cc":
            if len(words) != 4:
                raise MeasureError(f"{cell}: extracted line '{line}' is not a capacitor")
            if re.fullmatch(r"0+(\.0*)?f?", words[3]):
                continue  # Magic lists some coupling of zero
        kept.append(line)
    mine, theirs = devices(body), devices(kit_body)
    if mine != theirs:
        raise MeasureError(f"{cell}: extracted devices differ from the kit's: "
                           f"{sorted((mine - theirs).items())[:2]} against {sorted((theirs - mine).items())[:2]}")
    if not theirs:
        raise MeasureError(f"{cell}: no device")
    return "\n".join([f".subckt {cell} {' '.join(kit_ports)}", *kept, ".ends"])


def build(verilog, def_text, kit_text, folder):
    """(cells, library text) of the routed encoder's cells, each extracted by Magic into folder and checked."""
    kit = encoder_netlist.read_kit(kit_text)
    cells = used_cells(verilog, def_text, kit)
    texts = run_magic(cells, folder)
    return cells, "\n".join(checked(cell, texts[cell], kit) for cell in cells)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m measure.kit_cells FLOW_RUN KIT_SPICE OUTPUT", file=sys.stderr)
        return 2
    run, kit, output = Path(argv[0]), Path(argv[1]), Path(argv[2])
    results = run / encoder_netlist.RESULTS
    try:
        cells, library = build((results / "6_final.v").read_text(), (results / "6_final.def").read_text(),
                               kit.read_text(), output.parent / "magic")
    except OSError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    header = [
        "* " + "-" * 75,
        f"* {output.name}  sky130_fd_sc_hd cells of the routed encoder, extracted",
        "* " + "-" * 75,
        "* Generated by measure/kit_cells.py: Magic on the kit's layouts, capacitance",
        "* only (coupling included, no resistance), ports in the kit's order; do not edit.",
        f"* {len(cells)} cell types.",
        "",
    ]
    output.write_text("\n".join(header) + library + "\n")
    print(f"cells: {len(cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

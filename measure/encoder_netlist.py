# ---------------------------------------------------------------------------
# encoder_netlist.py  routed encoder as a transistor-level SPICE netlist
# ---------------------------------------------------------------------------
"""Writes the routed encoder of a flow/run.sh folder as one SPICE subcircuit
in sky130_fd_sc_hd cells extracted from the kit's layouts, for the power
bench.

- Cells and their connections: the routed netlist 6_final.v, with the clock
  tree, the port buffers and the clock-tree load cells.
- Physical-only cells: 6_final.def. Fill and well-tap cells hold no device in
  the kit and are counted only; decap cells are instantiated on the supply.
- Cell bodies: the library of measure/kit_cells.py (`make encoder-cells`),
  Magic's capacitance-only extraction of each cell's layout: the devices with
  their junction areas and perimeters, and each internal net's wiring
  capacitance. A MOS without ad, as, pd and ps (the kit's SPICE cells) is
  refused.
- Wire capacitance: the routed design's SPEF (6_final.spef, OpenRCX in the
  flow's final stage), each net's total lumped to ground. Coupling to other
  nets is counted as ground capacitance in both nets.
- The flow's typical report_power (flow/sta.tcl) goes into the file as the
  parameter encoder_flow_power_mw, for the bench to print beside its own.

usage: python3 -m measure.encoder_netlist FLOW_RUN CELLS_SPICE OUTPUT"""
import re
import sys
from pathlib import Path

from . import flow
from .errors import MeasureError

RESULTS = Path("orfs") / "results" / "sky130hd" / "encoder" / "base"
TOP = "encoder_routed"
# the subcircuit's pins: bus bits flattened, the two supplies last
PORTS = (["clk", "rst_n"] + [f"therm[{bit}]" for bit in range(15)]
         + [f"code[{bit}]" for bit in range(4)])
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
CELL_PREFIX = "sky130_fd_sc_hd__"
MOS = re.compile(r"sky130_fd_pr__(special_)?[np]fet_")
# cells with no device that the flow places for the rows and the wells
NO_DEVICE = re.compile(rf"^{CELL_PREFIX}(fill_\d+|tapvpwrvgnd_1)$")
# the kit's output pin names: the only pins that the routed netlist may leave
# out (clock-tree load cells list their input alone)
OUTPUTS = {"X", "Y", "Q", "Q_N", "COUT", "SUM", "HI", "LO", "GCLK", "Z"}


def spice_name(name):
    """A net name that ngspice reads as one word: brackets and escapes out."""
    name = name.replace("\\", "")
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))


def plain(name):
    """The same net as Verilog, DEF and SPEF spell it: no escapes."""
    return name.replace("\\", "").strip()


# ---- routed Verilog ----------------------------------------------------------
INSTANCE = re.compile(r"^\s*(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)\s*$", re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*((?:\\\S+\s)|[^()\s]*)\s*\)")


def read_verilog(text):
    """(module name, ports, [(cell, instance, {pin: net})]) of a flat structural module."""
    text = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise MeasureError("routed netlist: no module")
    name, body = module[1], module[3]
    ports = []
    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        word = statement.split()[0]
        if word in ("input", "output", "inout"):
            bus = re.match(r"\w+\s*\[(\d+):(\d+)\]\s*(\w+)$", statement)
            if bus:
                high, low, base = int(bus[1]), int(bus[2]), bus[3]
                ports += [f"{base}[{bit}]" for bit in range(low, high + 1)]
            else:
                ports.append(statement.split()[-1])
        elif word == "wire":
            continue
        elif word == "assign":
            raise MeasureError(f"routed netlist: an assign statement is not read: '{statement}'")
        else:
            found = INSTANCE.match(statement)
            if not found or not found[1].startswith(CELL_PREFIX):
                raise MeasureError(f"routed netlist: garbled statement '{statement[:60]}'")
            pins = {pin: plain(net) for pin, net in PIN.findall(found[3])}
            if not pins and "(" in found[3]:
                raise MeasureError(f"routed netlist: no pin read in '{statement[:60]}'")
            instances.append((found[1], plain(found[2]), pins))
    return name, ports, instances


# ---- DEF: physical-only cells --------------------------------------------------
def read_def_cells(text):
    """{instance: cell} of the DEF's COMPONENTS section."""
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        raise MeasureError("DEF: no COMPONENTS section")
    cells = {}
    for entry in section[2].split(";"):
        words = entry.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise MeasureError(f"DEF: garbled component '{entry.strip()[:60]}'")
        cells[plain(words[1])] = words[2]
    if len(cells) != int(section[1]):
        raise MeasureError(f"DEF: {len(cells)} components read, the section says {section[1]}")
    return cells


# ---- SPEF: lumped net capacitance ---------------------------------------------
UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


def read_spef(text):
    """{net: total capacitance in farads} of every *D_NET."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not unit or unit[2].upper() not in UNITS:
        raise MeasureError("SPEF: no readable *C_UNIT")
    scale = float(unit[1]) * UNITS[unit[2].upper()]
    names = {}
    mapping = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(PORTS|D_NET|POWER_NETS|GROUND_NETS)", text, re.S | re.M)
    if mapping:
        for line in mapping[1].splitlines():
            words = line.split()
            if len(words) == 2 and words[0].startswith("*"):
                names[words[0]] = plain(words[1])
            elif words:
                raise MeasureError(f"SPEF: garbled name map line '{line}'")
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        net = names.get(key, plain(key))
        if key.startswith("*") and key not in names:
            raise MeasureError(f"SPEF: net {key} is not in the name map")
        try:
            farads = float(value) * scale
        except ValueError:
            raise MeasureError(f"SPEF: capacitance of {net} is not a number: {value}") from None
        if farads < 0 or net in caps:
            raise MeasureError(f"SPEF: net {net} negative or twice")
        caps[net] = farads
    if not caps:
        raise MeasureError("SPEF: no *D_NET")
    return caps


# ---- cell libraries ----------------------------------------------------------------
def read_kit(text):
    """{cell: (ports, [device or instance lines])} of a SPICE cell library, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
    return cells


def number(text):
    """A SPICE value in the kit's notation, 420000u or 1e+06u, as a float."""
    found = re.fullmatch(r"([-+0-9.eE]+)(u?)", text)
    if not found:
        raise MeasureError(f"kit: size '{text}' is not read")
    return float(found[1]) * (1e-6 if found[2] else 1.0)


JUNCTIONS = {"w", "l", "ad", "as", "pd", "ps"}


def extracted_mos(line):
    """An extracted MOS line as it stands; one without its junctions is refused."""
    words = line.split()
    if len(words) < 7 or not MOS.match(words[5]):
        raise MeasureError(f"cells: '{line}' is not a MOS line")
    sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    if set(sizes) != JUNCTIONS or len(sizes) != len(words) - 6:
        raise MeasureError(f"cells: '{line}' is not an extracted MOS (w, l, ad, as, pd, ps)")
    for key in JUNCTIONS:
        number(sizes[key])
    return line


def capacitor(line):
    """An extracted capacitor line, two nodes and a value in fF."""
    words = line.split()
    if len(words) != 4 or not re.fullmatch(r"[0-9.]+(e[-+]?\d+)?f", words[3]):
        raise MeasureError(f"cells: '{line}' is not a capacitor in fF")
    return line


def kit_subcircuits(kit, used):
    """Text of the used cells, each MOS with its junctions, and the cells they call."""
    written, order = set(), []

    def visit(cell):
        if cell in written:
            return
        if cell not in kit:
            raise MeasureError(f"cells: no cell {cell}")
        written.add(cell)
        ports, body = kit[cell]
        lines = [f".subckt {cell} {' '.join(ports)}"]
        for line in body:
            words = line.split()
            model = next((word for word in words[1:] if word.startswith(CELL_PREFIX)), None)
            if MOS.match(words[5] if len(words) > 5 else ""):
                lines.append(extracted_mos(line))
            elif words[0][0] in "Cc":
                lines.append(capacitor(line))
            elif model and words[0][0] in "Xx":
                visit(model)
                lines.append(line)
            elif words[0][0] in "Xx" and len(words) > 1 and "sky130_fd_pr__" in line:
                lines.append(line)  # diodes and poly resistors as the kit gives them
            else:
                raise MeasureError(f"cells: line '{line}' of {cell} is not read")
        lines.append(".ends")
        order.append("\n".join(lines))

    for cell in sorted(used):
        visit(cell)
    return order


# ---- the netlist ------------------------------------------------------------------
def build(verilog, def_text, spef, cells_text, flow_power_mw, source="flow run"):
    """The generated netlist's text and a summary {name: count}."""
    module, ports, instances = read_verilog(verilog)
    if sorted(ports) != sorted(PORTS):
        raise MeasureError(f"routed netlist: ports {sorted(ports)} are not the encoder's")
    placed = read_def_cells(def_text)
    caps = read_spef(spef)
    kit = read_kit(cells_text)
    logical = {name for _, name, _ in instances}
    missing = logical - set(placed)
    if missing:
        raise MeasureError(f"DEF: instances {sorted(missing)[:3]} of the routed netlist are not placed")
    physical = {name: cell for name, cell in placed.items() if name not in logical}
    decaps = {name: cell for name, cell in physical.items() if not NO_DEVICE.match(cell)}
    for name, cell in decaps.items():
        if cell not in kit or any(port not in SUPPLIES for port in kit[cell][0]):
            raise MeasureError(f"DEF: physical cell {name} ({cell}) is neither fill, tap nor decap")
        if not any(MOS.search(line) for line in kit[cell][1]):
            raise MeasureError(f"cells: {cell} placed as a decap holds no MOS")
    # fill and well-tap cells: measure/kit_cells.py holds them empty in the kit's SPICE

    nodes = {port: spice_name(port) for port in PORTS}
    lines = [f".subckt {TOP} {' '.join(nodes[port] for port in PORTS)} vpwr vgnd"]
    nets = set()
    for cell, name, pins in instances:
        cell_ports, _ = kit.get(cell, (None, None))
        if cell_ports is None:
            raise MeasureError(f"cells: no cell {cell} for instance {name}")
        connected = []
        for port in cell_ports:
            if port in SUPPLIES:
                connected.append(SUPPLIES[port])
            elif pins.get(port):
                connected.append(nodes.get(pins[port], spice_name(pins[port])))
                nets.add(pins[port])
            elif port in pins or port in OUTPUTS:
                connected.append(f"open_{spice_name(name)}_{port}")  # unconnected output
            else:
                raise MeasureError(f"routed netlist: input {port} of {name} ({cell}) is not connected")
        unknown = set(pins) - set(cell_ports)
        if unknown:
            raise MeasureError(f"routed netlist: {name} ({cell}) has no pin {sorted(unknown)[0]}")
        lines.append(f"x{spice_name(name)} {' '.join(connected)} {cell}")
    for name, cell in sorted(decaps.items()):
        lines.append(f"x{spice_name(name)} {' '.join(SUPPLIES[port] for port in kit[cell][0])} {cell}")
    lines.append("* wire capacitance of each routed net, lumped")
    total = 0.0
    for net in sorted(nets):
        if net not in caps:
            raise MeasureError(f"SPEF: no capacitance for net {net}")
        node = nodes.get(net, spice_name(net))
        lines.append(f"cw_{node} {node} vgnd {caps[net] * 1e15:.4f}f")
        total += caps[net]
    lines.append(f".ends {TOP}")

    counts = {
        "cells": len(instances),
        "decap cells": len(decaps),
        "fill and tap cells (no device)": len(physical) - len(decaps),
        "nets with wire capacitance": len(nets),
        "transistors": 0,
    }
    subcircuits = kit_subcircuits(kit, {cell for cell, _, _ in instances} | set(decaps.values()))
    devices = {}
    for text in subcircuits:
        cell = text.split()[1]
        devices[cell] = sum(1 for line in text.splitlines() if MOS.search(line) and line[0] in "Xx")
    counts["transistors"] = (sum(devices[cell] for cell, _, _ in instances)
                             + sum(devices[cell] for cell in decaps.values()))
    header = [
        "* " + "-" * 75,
        f"* {TOP}.spice  routed encoder in sky130_fd_sc_hd transistors",
        "* " + "-" * 75,
        f"* Generated by measure/encoder_netlist.py from {source}; do not edit.",
        f"* Module {module}: {counts['cells']} cells (clock tree and port buffers included),",
        f"* {counts['decap cells']} decap cells, {counts['fill and tap cells (no device)']} fill and well-tap cells"
        " left out (no device in the kit),",
        f"* {counts['transistors']} transistors. Wire capacitance: the SPEF's total of each net to",
        f"* ground, {total * 1e15:.1f} fF over {len(nets)} nets. Cells: Magic's capacitance-only",
        "* extraction of the kit's layouts (measure/kit_cells.py): junctions and internal wiring.",
        f"* The flow's report_power at tt (flow/sta.tcl): {flow_power_mw:.4f} mW.",
        f".param encoder_flow_power_mw = {flow_power_mw:.4f}",
        "",
    ]
    return "\n".join(header + subcircuits + [""] + lines) + "\n", counts


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m measure.encoder_netlist FLOW_RUN CELLS_SPICE OUTPUT", file=sys.stderr)
        return 2
    run, cells, output = Path(argv[0]), Path(argv[1]), Path(argv[2])
    results = run / RESULTS
    try:
        texts = [(results / name).read_text() for name in ("6_final.v", "6_final.def", "6_final.spef")]
        power = flow.figures(run)["power_tt_mw"]
        text, counts = build(*texts, cells.read_text(), power, source=str(results).replace(str(Path.cwd()) + '/', ''))
    except OSError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    for name, value in counts.items():
        print(f"{name}: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

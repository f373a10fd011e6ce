#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_parallel.py  parallel fingers of an extraction merged to devices
# ---------------------------------------------------------------------------
"""Magic extracts every finger of a MOS as a device of its own, which makes the
extracted refnet about 2,200 transistors where the schematic has about 100, and
ngspice's operating points slow down and fall back on gmin stepping. Fingers of
one model and length on the same four nets are one transistor: they are merged
into one instance with the summed width, areas and perimeters and nf equal to
their count, which is how the schematic draws it. Capacitors between the same
two nets are summed. Devices with every terminal on one net (shorted dummies)
carry no current and are dropped. Resistors are kept as drawn."""
import re
import sys
from collections import OrderedDict
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    """An extracted netlist that can't be read."""


def value(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"not a number: {text}")
    return float(found[1]) * SUFFIX.get((found[2] or "").lower(), 1.0)


def parameters(words):
    found = OrderedDict()
    for word in words:
        if "=" not in word:
            raise NetlistError(f"expected name=value, got {word}")
        name, text = word.split("=", 1)
        found[name.lower()] = value(text)
    return found


def is_mos(model):
    return re.search(r"_[np]fet_", model) is not None


def merge(lines):
    """Merged netlist lines from the lines of one flat extracted subcircuit."""
    header, footer, others = [], [], []
    transistors, capacitors = OrderedDict(), OrderedDict()
    inside = False
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            (others if inside else header).append(line)
            continue
        if stripped.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not expected in an extraction")
        words = stripped.split()
        kind = words[0][0].lower()
        if words[0].lower() == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: a second .subckt")
            inside = True
            header.append(line)
        elif words[0].lower() == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends without .subckt")
            inside = False
            footer.append(line)
        elif not inside:
            raise NetlistError(f"line {number}: an element outside the subcircuit")
        elif kind == "c":
            if len(words) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nets and a value")
            pair = tuple(sorted(words[1:3]))
            capacitors[pair] = capacitors.get(pair, 0.0) + value(words[3])
        elif kind == "x" and len(words) >= 7 and is_mos(words[5]):
            drain, gate, source, body, model = words[1:6]
            sizes = parameters(words[6:])
            for name in SUMMED + ("l",):
                if name not in sizes:
                    raise NetlistError(f"line {number}: {words[0]} has no {name}")
            if len({drain, gate, source, body}) == 1:
                continue
            if source < drain:
                drain, source = source, drain
                sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
                sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
            key = (drain, gate, source, body, model, round(sizes["l"], 6))
            merged = transistors.setdefault(key, {name: 0.0 for name in SUMMED} | {"nf": 0})
            for name in SUMMED:
                merged[name] += sizes[name]
            merged["nf"] += int(round(sizes.get("nf", 1)))
        elif kind == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise NetlistError(f"line {number}: {words[0]} has no nets")
            if len(set(positional[:-1])) == 1:
                continue
            others.append(line)
        else:
            raise NetlistError(f"line {number}: unexpected element {words[0]}")
    if inside or not footer:
        raise NetlistError("the subcircuit has no .ends")
    body = []
    for index, ((drain, gate, source, body_net, model, length), sizes) in enumerate(transistors.items()):
        body.append(f"XM{index} {drain} {gate} {source} {body_net} {model} w={sizes['w']:.6g} l={length:.6g} "
                    f"nf={sizes['nf']} ad={sizes['ad']:.6g} as={sizes['as']:.6g} "
                    f"pd={sizes['pd']:.6g} ps={sizes['ps']:.6g}")
    body += others
    body += [f"CM{index} {first} {second} {farads:.6g}" for index, ((first, second), farads) in enumerate(capacitors.items())]
    return header + body + footer


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: merge_parallel.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        lines = Path(argv[0]).read_text().splitlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text("* generated by layout/merge_parallel.py from " + argv[0] + "\n" + "\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# block_power.py  supply power of each block from an enob run
# ---------------------------------------------------------------------------
"""Reruns the deck of one enob run (run.sp beside its cells.spice, in a sign-off
run's folder) with each block's supply through its own 0 V source: refnet, the
15 preamps, the rest of the comparator bank (StrongARMs, their buffers and SR
latches), the clock buffer and the bias cell. The same sine, 40 ns, averaged
over the last 20 ns. d_cosim's encoder draws no supply current, so it is left
out of the deck; where the run had the routed encoder as transistors (tt),
its own 0 V source vencoder_supply gives its share. Prints each block's mW;
what the supply gives besides the blocks must be the bench's bias current."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.errors import MeasureError  # noqa: E402

COMPARATORS = ["m7", "m6", "m5", "m4", "m3", "m2", "m1", "0", "p1", "p2", "p3", "p4", "p5", "p6", "p7"]

# each block's supply pin moved onto its own node behind a 0 V source
SPLITS = [
    ("xpreamp a b c d preampp preampn vbn vdd vss preamp",
     "vpre vdd vdd_pre 0\nxpreamp a b c d preampp preampn vbn vdd_pre vss preamp"),
    ("xbias ibias vbn vbp vdd vss bias",
     "vbias_supply vdd vdd_bias 0\nxbias ibias vbn vbp vdd_bias vss bias"),
    ("xclock clk clki clkd vdd vss clkbuf",
     "vclock_supply vdd vdd_clock 0\nxclock clk clki clkd vdd_clock vss clkbuf"),
    ("vbp range vdd vss refnet",
     "vbp range vdd_ref vss refnet\nvref_supply vdd vdd_ref 0"),
    ("q13 q14 vdd vss bank\n",
     "q13 q14 vdd_bank vss bank\nvbank_supply vdd vdd_bank 0\n"),
]


def split_deck(text, lsb):
    """The run's deck with the split supplies and a 40 ns control block at the
    run's LSB (volts)."""
    for old, new in SPLITS:
        count = text.count(old)
        if count != 1:
            raise MeasureError(f"expected one '{old.strip()}' in the deck, found {count}")
        text = text.replace(old, new)
    lines = [line for line in text.split("\n")
             if not re.match(r"^\s*(\.model\s+encoder|abridge|aencoder)", line, re.IGNORECASE)]
    text = "\n".join(lines)
    if text.count(".control") != 1 or text.count(".endc") != 1:
        raise MeasureError("the deck has no single control block")
    preamps = " + ".join(f"i(v.xadc.xbank.xcmp_{name}.vpre)" for name in COMPARATORS)
    encoder = (["meas tran i_encoder avg i(v.xadc.vencoder_supply) from=20n to=40n"]
               if "vencoder_supply" in text else [])
    control = "\n".join([
        ".control",
        "set num_threads=1",
        f"alter vlsb dc = {lsb:.9g}",
        "tran 50p 40n",
        "meas tran i_total avg i(vsupply) from=20n to=40n",
        "meas tran i_refnet avg i(v.xadc.vref_supply) from=20n to=40n",
        "meas tran i_bank avg i(v.xadc.vbank_supply) from=20n to=40n",
        "meas tran i_bias avg i(v.xadc.vbias_supply) from=20n to=40n",
        "meas tran i_clock avg i(v.xadc.vclock_supply) from=20n to=40n",
        f"let preamp_sum = {preamps}",
        "meas tran i_preamps avg preamp_sum from=20n to=40n",
        "meas tran volts avg v(vdd) from=20n to=40n",
        *encoder,
        ".endc"])
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    return text[:start] + control + text[end:]


def read_result(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the run printed {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} is not a number: {found[0]}") from None


def powers(log, bias_current=20e-6):
    """mW of each block. What the supply gives besides the blocks must be the
    bench's bias current, into the ibias pin, within 10%."""
    volts = read_result(log, "volts")
    currents = {name: read_result(log, f"i_{name}") for name in ("total", "refnet", "bank", "bias", "clock", "preamps")}
    encoder = read_result(log, "i_encoder") if re.search(r"(?m)^\s*i_encoder\s*=", log) else None
    total = -currents["total"]
    rest = total - (currents["refnet"] + currents["bank"] + currents["bias"] + currents["clock"] + (encoder or 0))
    if abs(rest - bias_current) > 0.1 * bias_current:
        raise MeasureError(f"the blocks leave {rest * 1e6:.1f} uA of the supply's {total * 1e3:.3f} mA unaccounted "
                           f"(the bias current is {bias_current * 1e6:g} uA)")
    found = {
        "refnet": currents["refnet"],
        "preamps": currents["preamps"],
        "StrongARMs, buffers, SR latches": currents["bank"] - currents["preamps"],
        "clock buffer": currents["clock"],
        "bias cell with I_BIAS": currents["bias"] + rest,
    }
    if encoder is not None:
        found["encoder (routed, transistors)"] = encoder
    return {name: current * volts * 1e3 for name, current in found.items()}


def main(argv):
    if len(argv) != 3:
        print("usage: block_power.py ENOB_RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    run, output = Path(argv[1]), Path(argv[2])
    try:
        deck = (run / "run.sp").read_text()
        lsb = read_result((run / "run.log").read_text(), "lsb_mv") / 1e3
        output.mkdir(parents=True, exist_ok=True)
        (output / "cells.spice").write_text((run / "cells.spice").read_text())
        (output / ".spiceinit").write_text("set ngbehavior=hsa\n")
        (output / "power.sp").write_text(split_deck(deck, lsb))
        done = subprocess.run(["ngspice", "-b", "power.sp"], cwd=output, capture_output=True, text=True,
                              timeout=3600, env=dict(os.environ, HOME=str(output.resolve())))
        (output / "power.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise MeasureError(f"ngspice exited with {done.returncode}: see {output / 'power.log'}")
        found = powers(done.stdout)
    except (OSError, MeasureError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, milliwatts in found.items():
        print(f"{name}: {milliwatts:.2f} mW")
    print(f"sum: {sum(found.values()):.2f} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# enob.py  near-Nyquist ENOB and power of the converter
# ---------------------------------------------------------------------------
"""Whole converter, coherent sine near Nyquist at -1 dBFS of the corner's own
full scale, 300 MS/s: 63 cycles in 128 samples (147.66 MHz). Writes run.sp
in $SIGNOFF_DIR, runs it and prints the figures.

The power row is judged at tt, so there the routed encoder runs as
transistors (build/encoder/encoder_routed.spice, `make encoder-netlist`)
inside the converter: driven by the SR latch outputs, clkd and rst_n as the
d_cosim encoder is, and fed from the converter's supply node through its own
0 V source, so that vsupply's current counts it. d_cosim still gives the
codes; the transistor encoder's codes are compared with them. At the other
corners d_cosim alone runs (about 4x shorter), so power_mw is printed at tt
only and power_converter_mw (the converter without the encoder) at every
corner. ENOB_ENCODER=cosim or =transistors overrides the choice."""
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import codes, patterns, report, simulate  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

POWER_CORNERS = ("tt",)
ENCODER_NETLIST = ROOT / "build" / "encoder" / "encoder_routed.spice"
SINE_CYCLES = 63
SAMPLES = 128
STOP_NS = 460
# power window: from the end of reset and lead-in to the last read sample
WINDOW = ("21n", "447.667n")
ENCODER_BITS = ["enc0", "enc1", "enc2", "enc3"]

# inside the adc subcircuit, before its .ends: the routed encoder on the
# converter's own supply, with the bench's 10 fF a pin on its outputs
ENCODER_LINES = """
* ---- encoder as transistors (power bench) ---------------------------------
vencoder_supply vdd vdd_encoder 0
xencoder clkd rst_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ enc_d0 enc_d1 enc_d2 enc_d3 vdd_encoder vss encoder_routed
cenc0 enc_d0 vss 10f
cenc1 enc_d1 vss 10f
cenc2 enc_d2 vss 10f
cenc3 enc_d3 vss 10f
"""


def fixture(transistors):
    """converter.inc with adc.spice written in, the transistor encoder added if asked."""
    adc = (ROOT / "cells" / "adc.spice").read_text()
    if transistors:
        if adc.count(".ends adc") != 1:
            raise MeasureError("cells/adc.spice: expected one '.ends adc'")
        adc = adc.replace(".ends adc", ENCODER_LINES + "\n.ends adc")
    text = (ROOT / "benches" / "converter.inc").read_text()
    include = ".include $ROOT/cells/adc.spice"
    if text.count(include) != 1:
        raise MeasureError(f"benches/converter.inc: expected one '{include}'")
    return text.replace(include, adc).replace("$ROOT", str(ROOT))


def control(transistors):
    start, stop = WINDOW
    lines = [(ROOT / "benches" / "scale.inc").read_text(),
             "save v(d0) v(d1) v(d2) v(d3) i(vsupply) v(vdd)"
             + (" i(v.xadc.vencoder_supply) v(xadc.enc_d0) v(xadc.enc_d1) v(xadc.enc_d2) v(xadc.enc_d3)"
                if transistors else ""),
             f"tran 50p {STOP_NS}n",
             f"meas tran supply_current avg i(vsupply) from={start} to={stop}",
             f"meas tran supply_volts avg v(vdd) from={start} to={stop}"]
    if transistors:
        lines += [f"meas tran encoder_current avg i(v.xadc.vencoder_supply) from={start} to={stop}"]
        lines += [f"let enc{bit} = v(xadc.enc_d{bit})" for bit in range(4)]
    lines += ["set wr_singlescale", "set wr_vecnames",
              "wrdata codes.txt v(d0) v(d1) v(d2) v(d3)" + (" " + " ".join(ENCODER_BITS) if transistors else "")]
    return lines


def deck(transistors):
    amplitude = 8 * 10 ** (-1 / 20)
    return "\n".join([
        "* enob",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *([f".include {ENCODER_NETLIST}"] if transistors else []),
        fixture(transistors),
        f"* {SINE_CYCLES} cycles in {SAMPLES} samples; v(shape) is the sine in LSB: 0.891 * 8",
        f"vshape shape 0 sin(0 {amplitude:.6f} {SINE_CYCLES / SAMPLES * patterns.SAMPLE_RATE:.6g} 0 0 10)",
        ".control", "set num_threads=1", *control(transistors), ".endc", ".end", ""])


def value(log, name):
    """The one value that the run printed under name; a failed or missing measure is an error."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise MeasureError(f"the run printed {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} is not a number: '{found[0]}' (a failed measure)") from None


def flow_power(netlist_text):
    found = re.search(r"(?m)^\.param\s+encoder_flow_power_mw\s*=\s*(\S+)", netlist_text)
    if not found:
        raise MeasureError(f"{ENCODER_NETLIST}: no encoder_flow_power_mw")
    return float(found[1])


def figures(log, table, vdd, transistors):
    volts = value(log, "supply_volts")
    found = {name: value(log, name) for name in ("lsb_mv", "fs_mv", "follower_gain", "v_dec_v")}
    total = -value(log, "supply_current") * volts * 1e3
    if total <= 0:
        raise MeasureError(f"the supply gives {total:.4g} mW")
    if transistors:
        encoder = value(log, "encoder_current") * volts * 1e3
        if encoder <= 0:
            raise MeasureError(f"the encoder's supply takes {encoder:.4g} mW")
        found |= {"power_mw": total, "encoder_power_mw": encoder, "power_converter_mw": total - encoder}
    else:
        found["power_converter_mw"] = total
    found |= report.enob_figures(table, vdd)
    if transistors:
        times = report.read_times(patterns.LEAD_IN + report.ENOB_SETTLE, report.ENOB_SAMPLES)
        cosim = codes.sample_codes(table, report.BITS, times, vdd)
        mine = codes.sample_codes(table, ENCODER_BITS, times, vdd)
        found["encoder_code_mismatches"] = int(sum(a != b for a, b in zip(cosim, mine)))
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        choice = os.environ.get("ENOB_ENCODER", "transistors" if corner in POWER_CORNERS else "cosim")
        if choice not in ("transistors", "cosim"):
            raise MeasureError(f"ENOB_ENCODER={choice}: transistors or cosim")
        transistors = choice == "transistors"
        if transistors:
            netlist = ENCODER_NETLIST.read_text()
        started = time.time()
        log = simulate.run_deck(folder, "run", deck(transistors))
        minutes = (time.time() - started) / 60
        found = figures(log, codes.read_table(folder / "codes.txt"), vdd, transistors)
        if transistors:
            found["encoder_flow_power_mw"] = flow_power(netlist)
    except OSError as error:
        print(f"error: {error} (make encoder-netlist builds the encoder's netlist)", file=sys.stderr)
        return 1
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# encoder: {choice}; ngspice took {minutes:.1f} min")
    for name, number in found.items():
        print(f"{name} = {number:.6g}" if isinstance(number, float) else f"{name} = {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

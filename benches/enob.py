#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# enob.py  near-Nyquist ENOB and power of the converter
# ---------------------------------------------------------------------------
"""Whole converter, coherent sine near Nyquist at -1 dBFS of the corner's own
full scale, 300 MS/s: 63 cycles in 128 samples (147.66 MHz). Writes its
decks in $SIGNOFF_DIR, runs them and prints the figures.

run.sp: the 460 ns record with the encoder in d_cosim, which draws no
supply current: ENOB, and power_converter_mw (the converter without the
encoder) over the record.

power.sp, at tt only, where the power row is judged: the same converter and
sine with the routed encoder as transistors (build/encoder/encoder_routed
.spice, `make encoder-netlist`) inside the converter, driven by the SR latch
outputs, clkd and rst_n as the d_cosim encoder is, and fed from the
converter's supply node through its own 0 V source, so that vsupply's
current counts it. power_mw (the whole IP) and encoder_power_mw are taken
over 12 cycles, 21 to 61 ns: with the encoder's 2,106 transistors the whole
record would take about two hours. The transistor encoder's codes in that
window are compared with d_cosim's. ENOB_ENCODER=cosim leaves power.sp out,
=transistors runs it at any corner. ENOB_CYCLES=33 puts 33 cycles in the
128 samples (77.3 MHz), where one sample does not follow the last one's
opposite; the row is judged at 63."""
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import codes, patterns, report, simulate, spectrum  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

POWER_CORNERS = ("tt",)
ENCODER_NETLIST = ROOT / "build" / "encoder" / "encoder_routed.spice"
SINE_CYCLES = 63
SAMPLES = 128
STOP_NS = 460
# record's power window: from the end of reset and lead-in to the last read sample
WINDOW = ("21n", "447.667n")
# power deck: 12 cycles from the same start
POWER_STOP_NS = 61
POWER_WINDOW = ("21n", "61n")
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


def corner_params(fixture_text, environment):
    """The corner's own value of every .param that the fixture sets, as .param
    lines to follow it: ngspice keeps the last .param of a name, and
    converter.inc sets range_mv and vcm after the header has given the
    corner's (SIGNOFF_RANGE_MV, SIGNOFF_VCM, ...)."""
    names = dict.fromkeys(re.findall(r"(?m)^\.param\s+(\w+)", fixture_text))
    return [f".param {name} = {environment[key]}" for name in names
            if (key := f"SIGNOFF_{name.upper()}") in environment]


def control(transistors, stop_ns, window, table):
    start, stop = window
    lines = [(ROOT / "benches" / "scale.inc").read_text(),
             "save v(d0) v(d1) v(d2) v(d3) i(vsupply) v(vdd)"
             + (" i(v.xadc.vencoder_supply) v(xadc.enc_d0) v(xadc.enc_d1) v(xadc.enc_d2) v(xadc.enc_d3)"
                if transistors else ""),
             f"tran 50p {stop_ns}n",
             f"meas tran supply_current avg i(vsupply) from={start} to={stop}",
             f"meas tran supply_volts avg v(vdd) from={start} to={stop}"]
    if transistors:
        lines += [f"meas tran encoder_current avg i(v.xadc.vencoder_supply) from={start} to={stop}"]
        lines += [f"let enc{bit} = v(xadc.enc_d{bit})" for bit in range(4)]
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata {table} v(d0) v(d1) v(d2) v(d3)" + (" " + " ".join(ENCODER_BITS) if transistors else "")]
    return lines


def sine_cycles(environment):
    """Cycles in the record: 63 unless ENOB_CYCLES names another coherent count."""
    text = environment.get("ENOB_CYCLES", str(SINE_CYCLES))
    try:
        cycles = int(text)
    except ValueError:
        raise MeasureError(f"ENOB_CYCLES={text}: not a whole number") from None
    spectrum.coherent_bin([0.0] * SAMPLES, cycles)
    return cycles


def deck(transistors, stop_ns=STOP_NS, window=WINDOW, table="codes.txt", cycles=SINE_CYCLES):
    amplitude = 8 * 10 ** (-1 / 20)
    text = fixture(transistors)
    return "\n".join([
        "* enob" + (", encoder as transistors" if transistors else ""),
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *([f".include {ENCODER_NETLIST}"] if transistors else []),
        text,
        *corner_params(text, os.environ),
        f"* {cycles} cycles in {SAMPLES} samples; v(shape) is the sine in LSB: 0.891 * 8",
        f"vshape shape 0 sin(0 {amplitude:.6f} {cycles / SAMPLES * patterns.SAMPLE_RATE:.6g} 0 0 10)",
        ".control", "set num_threads=1", *control(transistors, stop_ns, window, table), ".endc", ".end", ""])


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


def supply_mw(log):
    """(supply power, volts) over the deck's window; a supply that takes power is an error."""
    volts = value(log, "supply_volts")
    total = -value(log, "supply_current") * volts * 1e3
    if total <= 0:
        raise MeasureError(f"the supply gives {total:.4g} mW")
    return total, volts


def figures(log, table, vdd, cycles=SINE_CYCLES):
    """The record's figures: scale, converter power without the encoder, ENOB."""
    found = {name: value(log, name) for name in ("lsb_mv", "fs_mv", "follower_gain", "v_dec_v")}
    found["power_converter_mw"] = supply_mw(log)[0]
    found |= report.enob_figures(table, vdd, cycles)
    return found


def power_figures(log, table, vdd, stop_s):
    """The power deck's figures: whole IP, the encoder's share, its codes against d_cosim's."""
    total, volts = supply_mw(log)
    encoder = value(log, "encoder_current") * volts * 1e3
    if encoder <= 0:
        raise MeasureError(f"the encoder's supply takes {encoder:.4g} mW")
    times = [time for time in report.read_times(patterns.LEAD_IN + report.ENOB_SETTLE, report.ENOB_SAMPLES)
             if time < stop_s]
    if len(times) < 4:
        raise MeasureError(f"the power deck reads only {len(times)} codes")
    cosim = codes.sample_codes(table, report.BITS, times, vdd)
    mine = codes.sample_codes(table, ENCODER_BITS, times, vdd)
    return {"power_mw": total, "encoder_power_mw": encoder, "power_window_converter_mw": total - encoder,
            "encoder_code_mismatches": int(sum(a != b for a, b in zip(cosim, mine))),
            "encoder_codes_compared": len(times)}


def timed(function, *args):
    """function(*args) and the minutes it took."""
    started = time.time()
    return function(*args), (time.time() - started) / 60


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        choice = os.environ.get("ENOB_ENCODER", "transistors" if corner in POWER_CORNERS else "cosim")
        if choice not in ("transistors", "cosim"):
            raise MeasureError(f"ENOB_ENCODER={choice}: transistors or cosim")
        transistors = choice == "transistors"
        cycles = sine_cycles(os.environ)
        if transistors:
            netlist = ENCODER_NETLIST.read_text()
        # the record and the power deck run side by side, one ngspice each
        started = time.time()
        with ThreadPoolExecutor(max_workers=2) as pool:
            record = pool.submit(timed, simulate.run_deck, folder, "run", deck(False, cycles=cycles))
            if transistors:
                power = pool.submit(timed, simulate.run_deck, folder, "power",
                                    deck(True, POWER_STOP_NS, POWER_WINDOW, "power_codes.txt", cycles))
            log, record_minutes = record.result()
            found = figures(log, codes.read_table(folder / "codes.txt"), vdd, cycles)
            minutes = [record_minutes]
            if transistors:
                log, power_minutes = power.result()
                found |= power_figures(log, codes.read_table(folder / "power_codes.txt"), vdd, POWER_STOP_NS * 1e-9)
                found["encoder_flow_power_mw"] = flow_power(netlist)
                minutes.append(power_minutes)
        minutes.append((time.time() - started) / 60)
    except OSError as error:
        print(f"error: {error} (make encoder-netlist builds the encoder's netlist)", file=sys.stderr)
        return 1
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if cycles != SINE_CYCLES:
        print(f"# {cycles} cycles in {SAMPLES} samples: not the row's record")
    print(f"# ngspice minutes: record {minutes[0]:.1f}" + (f", power deck {minutes[1]:.1f}" if transistors else "")
          + f", wall {minutes[-1]:.1f}")
    for name, number in found.items():
        print(f"{name} = {number:.6g}" if isinstance(number, float) else f"{name} = {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

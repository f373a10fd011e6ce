#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# enob.py  near-Nyquist ENOB and power of the converter
# ---------------------------------------------------------------------------
"""Whole converter, coherent sine near Nyquist at -1 dBFS of the corner's own
full scale, 300 MS/s: 63 cycles in 128 samples (147.66 MHz). Writes its
decks in $SIGNOFF_DIR, runs them one after the other and prints the figures.

run.sp: the 460 ns record with the encoder in d_cosim, which draws no
supply current: ENOB, and power_converter_mw (the converter without the
encoder) over the record.

encoder.sp, at tt only, where the power row is judged: the routed encoder
as transistors alone (build/encoder/encoder_routed.spice, `make
encoder-netlist`: its cells extracted from the kit's layouts) on the
converter's supply voltage. Its thermometer pins are driven by the
converter's own SR latches (srlatch), set and reset as the StrongARMs do
with the codes that an ideal 4-bit flash gives for the same sine; its clock
is clkd of the converter's own clock buffer (clkbuf). The latches and the
buffer run on a measured supply, and a second copy of them without the
encoder on another: the difference is the charge that the encoder's pins
draw. The 24-cycle power window is the stretch of the sine whose
thermometer toggle rate is closest to the record's (both printed). The
encoder's codes are compared with the ideal codes at its latency; any
mismatch, or fewer than 24 codes, or a bit that never moves, fails the run.
power_mw = power_converter_mw + encoder_power_mw. ENOB_ENCODER=cosim leaves
encoder.sp out, =transistors runs it at any corner. ENOB_CYCLES=33 puts 33
cycles in the record's 128 samples (77.3 MHz), where one sample does not
follow the last one's opposite; the rows are judged at 63, and the encoder
deck keeps 63."""
import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import codes, patterns, report, simulate, spectrum  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

POWER_CORNERS = ("tt",)
ENCODER_NETLIST = ROOT / "build" / "encoder" / "encoder_routed.spice"
SINE_CYCLES = 63
SAMPLES = 128
SINE_PHASE_DEG = 10
AMPLITUDE_LSB = 8 * 10 ** (-1 / 20)
STOP_NS = 460
# record's power window: from the end of reset and lead-in to the last read sample
WINDOW = ("21n", "447.667n")
ENCODER_BITS = ["enc0", "enc1", "enc2", "enc3"]
THRESHOLDS = 15

# KLU in place of the default sparse solver: the same supply current to 1e-6 in
# both decks, at 0.55 (encoder) and 0.7 (record) of the CPU time
KLU = ".options klu"

# ---- encoder deck ---------------------------------------------------------------
# Samples k = 0, 1, ... at the clock's rising edges 1 ns + k T, as converter.inc.
# Reset ends at 5 ns; sample 1 is the first captured after it.
FIRST_COMPARED = 1
MIN_CODES = 24
# power window: whole cycles from the rising edge of sample 4, when every
# register holds a sample taken after reset
WINDOW_FIRST = 4
WINDOW_CYCLES = 24
RATE_TOLERANCE = 0.01
# StrongARM decision on a set or reset pin of the SR latch: clki rises 0.19 ns
# after clk (clock_bias, tt), a decision about 0.15 ns later; the pin returns
# high in precharge, 0.25 ns after clk's falling edge
DECIDE_NS = 0.35
RELEASE_NS = 0.25
PIN_EDGE_NS = 0.04


def fixture():
    """converter.inc with adc.spice written in."""
    adc = (ROOT / "cells" / "adc.spice").read_text()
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


def control():
    start, stop = WINDOW
    return [(ROOT / "benches" / "scale.inc").read_text(),
            "save v(d0) v(d1) v(d2) v(d3) i(vsupply) v(vdd)",
            f"tran 50p {STOP_NS}n",
            f"meas tran supply_current avg i(vsupply) from={start} to={stop}",
            f"meas tran supply_volts avg v(vdd) from={start} to={stop}",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata codes.txt v(d0) v(d1) v(d2) v(d3)"]


def sine_cycles(environment):
    """Cycles in the record: 63 unless ENOB_CYCLES names another coherent count."""
    text = environment.get("ENOB_CYCLES", str(SINE_CYCLES))
    try:
        cycles = int(text)
    except ValueError:
        raise MeasureError(f"ENOB_CYCLES={text}: not a whole number") from None
    spectrum.coherent_bin([0.0] * SAMPLES, cycles)
    return cycles


def deck(cycles=SINE_CYCLES):
    """The record: the whole converter, encoder in d_cosim."""
    text = fixture()
    return "\n".join([
        "* enob",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        text,
        *corner_params(text, os.environ),
        f"* {cycles} cycles in {SAMPLES} samples; v(shape) is the sine in LSB: 0.891 * 8",
        f"vshape shape 0 sin(0 {AMPLITUDE_LSB:.6f} {cycles / SAMPLES * patterns.SAMPLE_RATE:.6g} 0 0 "
        f"{SINE_PHASE_DEG})",
        KLU, ".control", "set num_threads=1", *control(), ".endc", ".end", ""])


# ---- thermometer codes of the sine -------------------------------------------------
def edge(sample):
    """Time of the clock's rising edge that takes sample k."""
    return patterns.FIRST_EDGE + sample * patterns.PERIOD


def level(sample):
    """The record's sine at the rising edge of its sample k, in LSB."""
    phase = 2 * math.pi * SINE_CYCLES / SAMPLES * patterns.SAMPLE_RATE * edge(sample)
    return AMPLITUDE_LSB * math.sin(phase + math.radians(SINE_PHASE_DEG))


def thermometer(lsb):
    """Outputs of an ideal flash, therm[0] (threshold -7 LSB) first."""
    return [int(lsb >= index - THRESHOLDS // 2) for index in range(THRESHOLDS)]


def toggle_rate(words):
    """Toggles a cycle of each thermometer bit, over the changes between consecutive words."""
    if len(words) < 2:
        raise MeasureError("a toggle rate needs two words")
    changes = sum(a != b for before, after in zip(words, words[1:]) for a, b in zip(before, after))
    return changes / (len(words[0]) * (len(words) - 1))


def record_rate():
    """The record's toggle rate over its 128 read samples (the record's power window)."""
    first = patterns.LEAD_IN + report.ENOB_SETTLE
    return toggle_rate([thermometer(level(k)) for k in range(first - 1, first + report.ENOB_SAMPLES)])


def window_rate(shift):
    """Toggle rate of the encoder deck's power window, its sample k being the record's k + shift."""
    return toggle_rate([thermometer(level(shift + k))
                        for k in range(WINDOW_FIRST - 1, WINDOW_FIRST + WINDOW_CYCLES)])


def choose_shift():
    """(shift, window rate, record rate): the first stretch of the periodic sine
    whose window rate is closest to the record's; an error beyond RATE_TOLERANCE."""
    target = record_rate()
    shift = min(range(SAMPLES), key=lambda shift: (abs(window_rate(shift) - target), shift))
    rate = window_rate(shift)
    if abs(rate - target) > RATE_TOLERANCE:
        raise MeasureError(f"no {WINDOW_CYCLES}-cycle window toggles within {RATE_TOLERANCE} of {target:.3f}")
    return shift, rate, target


# ---- encoder deck ------------------------------------------------------------------
def encoder_samples():
    """Samples of the encoder deck: up to the last whose code is read before the run ends."""
    return WINDOW_FIRST + WINDOW_CYCLES


def encoder_stop_s():
    return edge(encoder_samples()) + 0.1e-9


def compared_samples():
    """Samples whose codes the deck reads, the first after reset on."""
    return [k for k in range(FIRST_COMPARED, encoder_samples())
            if edge(k) + (report.LATENCY + 0.5) * patterns.PERIOD < encoder_stop_s() - patterns.PERIOD / 4]


def pin_pwl(name, node, low_at, vdd):
    """A set or reset pin of an SR latch: high, low from each decision to the next precharge."""
    edge_s = PIN_EDGE_NS * 1e-9
    points = [(0.0, vdd)]
    for start in low_at:
        down, up = start + DECIDE_NS * 1e-9, start + patterns.PERIOD / 2 + RELEASE_NS * 1e-9
        points += [(down, vdd), (down + edge_s, 0.0), (up, 0.0), (up + edge_s, vdd)]
    return patterns.pwl_source(name, node, points)


def encoder_deck(shift, vdd):
    """The routed encoder alone with the converter's latches and clock buffer as its drivers."""
    samples = encoder_samples()
    words = [thermometer(level(shift + k)) for k in range(samples)]
    start, stop = edge(WINDOW_FIRST), edge(WINDOW_FIRST + WINDOW_CYCLES)
    lines = [
        f"* enob: the routed encoder as transistors, sample k the record's k + {shift}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ENCODER_NETLIST}",
        "* ---- supplies: the encoder; its pins' drivers; the same drivers unloaded",
        f"vencoder vdd_encoder 0 {vdd}",
        f"vpins vdd_pins 0 {vdd}",
        f"vpins_ref vdd_pins_ref 0 {vdd}",
        "* ---- clock and reset pins as converter.inc drives the converter's",
        f"vclock clock_source 0 pulse(0 {vdd} {{1n - 25p}} 50p 50p {{{patterns.PERIOD / 2:.6e} - 50p}} "
        f"{patterns.PERIOD:.6e})",
        "rclock clock_source clk 50",
        f"vreset reset_source 0 pwl(0 0 5n 0 5.05n {vdd})",
        "rreset reset_source rst_n 50",
        "* ---- clkd from the converter's clock buffer, a second buffer without the encoder",
        "xclock clk clki clkd vdd_pins 0 clkbuf",
        "xclock_ref clk clki_ref clkd_ref vdd_pins_ref 0 clkbuf",
        "* ---- thermometer: the converter's SR latches, set or reset once a cycle as a",
        "* StrongARM decides; a second latch of each without the encoder",
    ]
    for bit in range(THRESHOLDS):
        ones = [edge(k) for k in range(samples) if words[k][bit]]
        zeros = [edge(k) for k in range(samples) if not words[k][bit]]
        lines += [pin_pwl(f"vsn{bit}", f"sn{bit}", ones, vdd), pin_pwl(f"vrn{bit}", f"rn{bit}", zeros, vdd),
                  f"xlatch{bit} sn{bit} rn{bit} q{bit} qb{bit} vdd_pins 0 srlatch",
                  f"xlatch_ref{bit} sn{bit} rn{bit} q_ref{bit} qb_ref{bit} vdd_pins_ref 0 srlatch"]
    lines += [
        "* ---- the encoder, with the converter bench's 10 fF on each output",
        "xencoder clkd rst_n " + " ".join(f"q{bit}" for bit in range(THRESHOLDS))
        + " code0 code1 code2 code3 vdd_encoder 0 encoder_routed",
        *[f"ccode{bit} code{bit} 0 10f" for bit in range(4)],
        KLU, ".control", "set num_threads=1",
        "save i(vencoder) i(vpins) i(vpins_ref) v(code0) v(code1) v(code2) v(code3)",
        f"tran 50p {encoder_stop_s() * 1e9:.4f}n",
        f"meas tran encoder_current avg i(vencoder) from={start * 1e9:.4f}n to={stop * 1e9:.4f}n",
        f"meas tran pins_current avg i(vpins) from={start * 1e9:.4f}n to={stop * 1e9:.4f}n",
        f"meas tran pins_ref_current avg i(vpins_ref) from={start * 1e9:.4f}n to={stop * 1e9:.4f}n",
        *[f"let enc{bit} = v(code{bit})" for bit in range(4)],
        "set wr_singlescale", "set wr_vecnames",
        "wrdata encoder_codes.txt " + " ".join(ENCODER_BITS),
        ".endc", ".end", ""]
    return "\n".join(lines)


def check_codes(expected, found):
    """Number of codes compared; any mismatch, fewer than MIN_CODES or a bit
    that never moves in the expected codes is an error."""
    expected, found = [int(code) for code in expected], [int(code) for code in found]
    if len(expected) != len(found):
        raise MeasureError(f"{len(found)} codes read against {len(expected)} expected")
    wrong = [index for index, (a, b) in enumerate(zip(expected, found)) if a != b]
    if wrong:
        first = wrong[0]
        raise MeasureError(f"the encoder gives {len(wrong)} wrong codes; the first, compared code {first}, "
                           f"reads {found[first]} for {expected[first]}")
    if len(expected) < MIN_CODES:
        raise MeasureError(f"only {len(expected)} codes compared, fewer than {MIN_CODES}")
    for bit in range(codes.BITS):
        if len({(code >> bit) & 1 for code in expected}) < 2:
            raise MeasureError(f"bit {bit} never moves in the compared codes")
    return len(expected)


def encoder_figures(log, table, vdd, shift):
    """The encoder deck's figures: its power over the window, its pins' share, its codes checked."""
    core = -value(log, "encoder_current") * vdd * 1e3
    pins = -(value(log, "pins_current") - value(log, "pins_ref_current")) * vdd * 1e3
    if core <= 0 or pins <= 0:
        raise MeasureError(f"the encoder takes {core:.4g} mW and its pins {pins:.4g} mW")
    samples = compared_samples()
    times = [edge(k) + (report.LATENCY + 0.5) * patterns.PERIOD for k in samples]
    expected = [sum(thermometer(level(shift + k))) for k in samples]
    compared = check_codes(expected, codes.sample_codes(table, ENCODER_BITS, times, vdd))
    return {"encoder_power_mw": core + pins, "encoder_core_mw": core, "encoder_pins_mw": pins,
            "encoder_codes_compared": compared}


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
        if transistors:
            netlist = ENCODER_NETLIST.read_text()
            shift, window, record = choose_shift()
        cycles = sine_cycles(os.environ)
        log, record_minutes = timed(simulate.run_deck, folder, "run", deck(cycles))
        found = figures(log, codes.read_table(folder / "codes.txt"), vdd, cycles)
        minutes = f"record {record_minutes:.1f}"
        if transistors:
            log, encoder_minutes = timed(simulate.run_deck, folder, "encoder", encoder_deck(shift, vdd))
            encoder = encoder_figures(log, codes.read_table(folder / "encoder_codes.txt"), vdd, shift)
            found = {"power_mw": found["power_converter_mw"] + encoder["encoder_power_mw"]} | found | encoder
            found |= {"encoder_flow_power_mw": flow_power(netlist), "record_toggle_rate": record,
                      "encoder_window_toggle_rate": window, "encoder_window_shift": shift}
            minutes += f", encoder deck {encoder_minutes:.1f}"
    except OSError as error:
        print(f"error: {error} (make encoder-netlist builds the encoder's netlist)", file=sys.stderr)
        return 1
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# ngspice minutes, one deck after the other: {minutes}")
    if cycles != SINE_CYCLES:
        print(f"# {cycles} cycles in {SAMPLES} samples: not the rows' record")
    for name, number in found.items():
        print(f"{name} = {number:.6g}" if isinstance(number, float) else f"{name} = {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  the real-number model at the corner: ramp histogram and ENOB
# ---------------------------------------------------------------------------
"""Block runs at the run's corner and range give the model its parameters
(measure/blockruns.py: refnet's DC taps, and each tap's two poles and delay
with the preamps attached,
the comparators' offsets by clocked bisection). Then model/adc_model.sv runs in
Icarus on

  a slow ramp from -9 to +9 LSB, 80 samples an LSB, so an ideal inner code
  takes 80 hits: histogram DNL and INL against the endpoint line;
  at 800 mV only, a -1 dBFS sine of the corner's full scale on coherent records
  of 4096 samples at six input frequencies up to 149.93 MHz (2047 cycles):
  ENOB from measure.spectrum, the table in enob_vs_frequency.txt, and
  enob_long_bits at the frequency nearest Nyquist.

The model takes the input at its pins: the 50 ohm sources of the transistor
benches and the pins' own pole are not in it."""
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import blockruns, histogram, linearity, modelrun, patterns, spectrum  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

RAMP_SPAN_LSB = 9.0
RAMP_PER_LSB = 80
RECORD = 4096
# fractions of the sample rate; each becomes the nearest odd cycle count
FREQUENCIES = [0.01, 0.1, 0.2, 0.3, 0.4, 0.5]
LEVEL_DBFS = -1.0
PHASE = 0.3
CODES = 16


def cycle_counts(record=RECORD, fractions=FREQUENCIES):
    """Odd cycle counts, coprime with a power-of-two record, below Nyquist."""
    counts = []
    for fraction in fractions:
        cycles = int(round(fraction * record))
        cycles = min(cycles, record // 2 - 1)
        if cycles % 2 == 0:
            cycles -= 1
        counts.append(max(cycles, 1))
    return sorted(set(counts))


def ramp_figures(program, params, lsb):
    count = int(2 * RAMP_SPAN_LSB * RAMP_PER_LSB) + 1
    codes = modelrun.run(program, params, modelrun.ramp_stimulus(count, -RAMP_SPAN_LSB * lsb, RAMP_SPAN_LSB * lsb), "ramp")
    hits = histogram.code_histogram(codes, CODES)
    dnl, inl = histogram.dnl(hits), histogram.inl(hits)
    return hits, dnl, inl


def enob_table(program, params, lsb, folder):
    amplitude = 0.5 * CODES * lsb * 10 ** (LEVEL_DBFS / 20)
    rows = []
    for cycles in cycle_counts():
        frequency = patterns.SAMPLE_RATE * cycles / RECORD
        codes = modelrun.run(program, params, modelrun.sine_stimulus(RECORD, amplitude, frequency, PHASE), f"sine_{cycles}")
        rows.append((cycles, frequency, spectrum.enob_bits(codes, cycles, CODES), spectrum.sinad_db(codes, cycles)))
    lines = [f"# model ENOB against input frequency: {RECORD} samples, 300 MS/s, {LEVEL_DBFS:g} dBFS of "
             f"{CODES * lsb * 1e3:.2f} mV, corner {os.environ.get('SIGNOFF_CORNER', '?')}",
             "# cycles  f_MHz  enob_bits  sinad_db"]
    lines += [f"{cycles} {frequency / 1e6:.4f} {enob:.4f} {sinad:.3f}" for cycles, frequency, enob, sinad in rows]
    (Path(folder) / "enob_vs_frequency.txt").write_text("\n".join(lines) + "\n")
    return rows


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        range_mv = float(os.environ["SIGNOFF_RANGE_MV"])
        corner = os.environ["SIGNOFF_CORNER"]
        params, refnet, offsets = blockruns.run_all(folder, range_mv, corner)
        lsb = refnet["lsb"]
        program = modelrun.build(folder)
        hits, dnl, inl = ramp_figures(program, params, lsb)
        rows = enob_table(program, params, lsb, folder) if range_mv > 600 else []
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"lsb_mv = {lsb * 1e3:.6g}")
    print(f"offset_max_mv = {max(abs(value) for value in offsets.values()) * 1e3:.4g}")
    for tap, (tau_1, tau_2, tau_z, delay) in refnet["poles"].items():
        print(f"# tap {tap}: tau_1 {tau_1 * 1e12:.1f} ps, tau_2 {tau_2 * 1e12:.1f} ps, tau_z {tau_z * 1e12:.1f} ps, "
              f"delay {delay * 1e12:.1f} ps")
    print(f"pole_min_mhz = {blockruns.pole_hz(max(fit[0] for fit in refnet['poles'].values())) / 1e6:.4g}")
    print(f"tau2_max_ps = {max(fit[1] for fit in refnet['poles'].values()) * 1e12:.4g}")
    print(f"delay_max_ps = {max(fit[3] for fit in refnet['poles'].values()) * 1e12:.4g}")
    print("# hits a code: " + " ".join(str(value) for value in hits))
    print(f"model_dnl_max_lsb = {abs(linearity.worst(dnl)[0]):.5f}")
    print(f"model_inl_max_lsb = {abs(linearity.worst(inl)[0]):.5f}")
    for cycles, frequency, enob, _ in rows:
        print(f"# enob at {frequency / 1e6:.2f} MHz ({cycles} cycles): {enob:.3f} bits")
    if rows:
        nearest = max(rows, key=lambda row: row[1])
        if not math.isfinite(nearest[2]):
            print("error: the ENOB near Nyquist is not finite", file=sys.stderr)
            return 1
        print(f"enob_long_bits = {nearest[2]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

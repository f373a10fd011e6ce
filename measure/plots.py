# ---------------------------------------------------------------------------
# plots.py  datasheet curves from a sign-off run
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy

from . import codes, histogram, patterns, report, spectrum
from .errors import MeasureError

CODES = 16


def spectrum_plot(table, vdd, path, axes_module):
    found = codes.sample_codes(table, report.BITS, report.read_times(patterns.LEAD_IN + report.ENOB_SETTLE,
                                                                     report.ENOB_SAMPLES), vdd)
    power = spectrum.power_spectrum(found - numpy.mean(found))
    signal = power[report.ENOB_CYCLES]
    level = 10 * numpy.log10(numpy.maximum(power, 1e-12) / signal)
    frequency = numpy.arange(len(power)) / report.ENOB_SAMPLES * patterns.SAMPLE_RATE / 1e6
    figure, axes = axes_module.subplots(figsize=(5, 3))
    axes.plot(frequency[1:], level[1:], linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-60, 5)
    axes.set_title(f"{report.ENOB_SAMPLES} codes, ENOB {spectrum.enob_bits(found, report.ENOB_CYCLES, 16):.2f} bit")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def ramp_plot(table, vdd, path, axes_module):
    ramp, recovery = patterns.function_pattern()
    found = codes.sample_codes(table, report.BITS, report.read_times(patterns.LEAD_IN, len(ramp)), vdd)
    figure, axes = axes_module.subplots(figsize=(5, 3))
    axes.step(ramp, found, where="mid", linewidth=0.8, label="converter")
    axes.step(ramp, [patterns.expected_code(level) for level in ramp], where="mid", linewidth=0.8,
              linestyle="--", label="ideal")
    axes.set_xlabel("differential input (LSB)")
    axes.set_ylabel("code")
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def read_enob_table(path):
    """Rows (f_MHz, enob_bits) of a model run's enob_vs_frequency.txt."""
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            rows.append((float(fields[1]), float(fields[2])))
        except (IndexError, ValueError) as error:
            raise MeasureError(f"{path}: unreadable line: {line}") from error
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def read_hits(path):
    """The code histogram a model run printed ('# hits a code: ...')."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    found = [line for line in text.splitlines() if line.startswith("# hits a code:")]
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one histogram line, found {len(found)}")
    try:
        hits = [int(word) for word in found[0].split(":", 1)[1].split()]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable histogram line") from error
    if len(hits) != CODES:
        raise MeasureError(f"{path}: {len(hits)} codes in the histogram, expected {CODES}")
    return hits


def model_enob_plot(tables, path, axes_module):
    figure, axes = axes_module.subplots(figsize=(5, 3))
    for corner, rows in tables.items():
        axes.plot([row[0] for row in rows], [row[1] for row in rows], marker="o", markersize=3,
                  linewidth=0.8, label=corner)
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("ENOB (bit)")
    axes.set_ylim(3.4, 4.3)
    axes.axhline(3.8, color="grey", linewidth=0.6, linestyle=":")
    axes.legend(loc="lower left", ncol=3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def model_linearity_plot(hits_by_range, path, axes_module):
    figure, axes = axes_module.subplots(figsize=(5, 3))
    for label, hits in hits_by_range.items():
        axes.plot(range(1, len(hits) - 1), histogram.dnl(hits), marker="o", markersize=3, linewidth=0.8,
                  label=f"DNL of code, {label}")
        axes.plot([code - 0.5 for code in range(1, len(hits))], histogram.inl(hits), marker="s", markersize=3,
                  linewidth=0.8, linestyle="--", label=f"INL at transition, {label}")
    axes.set_xlabel("code")
    axes.set_ylabel("LSB")
    axes.set_ylim(-0.1, 0.1)
    axes.legend(loc="upper right", ncol=2, fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's curves from a sign-off run")
    parser.add_argument("run", help="the run's spec folder, e.g. build/signoff/adc/spec")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    run, output = Path(args.run), Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    vdd = {"tt": 1.8, "slow": 1.62, "fast": 1.98}[args.corner]
    try:
        spectrum_plot(codes.read_table(run / f"enob/{args.corner}_range_mv_800/codes.txt"), vdd,
                      output / f"spectrum_{args.corner}.png", pyplot)
        ramp_plot(codes.read_table(run / f"function/{args.corner}_range_mv_800/codes.txt"), vdd,
                  output / f"ramp_{args.corner}.png", pyplot)
        model_enob_plot({corner: read_enob_table(run / f"model/{corner}_range_mv_800/enob_vs_frequency.txt")
                         for corner in ("tt", "slow", "fast")}, output / "model_enob.png", pyplot)
        model_linearity_plot({f"{range_mv} mV": read_hits(run / f"model/{args.corner}_range_mv_{range_mv}/command.log")
                              for range_mv in (800, 400)}, output / f"model_linearity_{args.corner}.png", pyplot)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

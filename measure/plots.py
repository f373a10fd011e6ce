# ---------------------------------------------------------------------------
# plots.py  datasheet curves from a sign-off run
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy

from . import codes, patterns, report, spectrum
from .errors import MeasureError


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
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

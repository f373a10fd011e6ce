# ---------------------------------------------------------------------------
# noise.py  input-referred noise terms of the noise bench
# ---------------------------------------------------------------------------
"""Reads a run of benches/noise.sp in $SIGNOFF_DIR: noise_terms.txt (every
device's output noise in V rms, integrated by ngspice), sa_spectrum.txt (the
StrongARM's input-referred density) and run.log (gain_dc, lsb_mv,
sa_t_int_ps). Prints each term in uV rms and LSB rms at the converter's
differential input, the total (terms in quadrature), and ENOB estimated
as an ideal 4-bit quantiser's with that noise added:
ENOB = 4 - log2(1 + 12 (sigma / LSB)^2) / 2. An estimate from .noise at
operating points: ngspice has no periodic noise analysis."""
import math
import os
import re
import sys
from pathlib import Path

import numpy

from .codes import read_table
from .errors import MeasureError

BITS = 4
TOTAL = "onoise_total"
# device path parts that name each term; the first that matches wins
GROUPS = [("refnet", ("xref",)), ("preamps", ("xpreamp",)), ("rest", ())]


def device_totals(names_values):
    """{device: V rms} from ngspice's noise2 vectors: each device's total, not
    its generators (a generator's name is its device's plus '.x' or '_x')."""
    names = [name for name in names_values if name.startswith(TOTAL) and name != TOTAL]
    devices = {}
    for name in names:
        if any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names):
            continue
        devices[name[len(TOTAL):].lstrip("._")] = names_values[name]
    if not devices:
        raise MeasureError("no device's noise in the table")
    return devices


def group(device):
    parts = re.split(r"[.]", device.lower())
    for name, keys in GROUPS:
        if any(key in parts for key in keys):
            return name
    return GROUPS[-1][0]


def chain_terms(names_values):
    """{term: V rms at the preamp output}; the device totals must add up, in
    quadrature, to ngspice's own total within 1 %."""
    if TOTAL not in names_values:
        raise MeasureError(f"no {TOTAL} in the table")
    terms = {name: 0.0 for name, _ in GROUPS}
    for device, volts in device_totals(names_values).items():
        if not volts >= 0:
            raise MeasureError(f"noise of {device} is {volts}")
        terms[group(device)] += volts ** 2
    total = math.sqrt(sum(terms.values()))
    if abs(total - names_values[TOTAL]) > 0.01 * names_values[TOTAL]:
        raise MeasureError(f"the devices add up to {total:.4g} V, ngspice's total is {names_values[TOTAL]:.4g} V")
    return {name: math.sqrt(value) for name, value in terms.items()}


def integrator_noise(frequency, density, t_int):
    """V rms of an input density (V/sqrt(Hz)) seen through an integrator over
    t_int: the integral of density^2 sinc^2(pi f t_int), trapezoids on the
    sweep's points. White density S gives S / sqrt(2 t_int)."""
    frequency, density = numpy.asarray(frequency, float), numpy.asarray(density, float)
    if frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("the StrongARM's spectrum needs rising frequencies")
    if not t_int > 0:
        raise MeasureError(f"integration time {t_int} s")
    weight = numpy.sinc(frequency * t_int) ** 2  # numpy.sinc(x) is sin(pi x) / (pi x)
    power = density ** 2 * weight
    return math.sqrt(float(numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(frequency))))


def enob_estimate(sigma_lsb):
    return BITS - 0.5 * math.log2(1 + 12 * sigma_lsb ** 2)


def read_log(text, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise MeasureError(f"run.log holds {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} is not a number: {found[0]}") from None


def read_row(path):
    """The one row of a wrdata file of single values, as {name: value}."""
    table = read_table(path)
    return {name: float(values[-1]) for name, values in table.items()}


def figures(folder):
    folder = Path(folder)
    log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
    gain = read_log(log, "gain_dc")
    lsb_v = read_log(log, "lsb_mv") / 1e3
    t_int = read_log(log, "sa_t_int_ps") * 1e-12
    if not gain > 0 or not lsb_v > 0:
        raise MeasureError(f"gain {gain} or LSB {lsb_v} V is not positive")
    terms = {name: volts / gain for name, volts in chain_terms(read_row(folder / "noise_terms.txt")).items()}
    spectrum = read_table(folder / "sa_spectrum.txt")
    if "frequency" not in spectrum or "inoise_spectrum" not in spectrum:
        raise MeasureError("sa_spectrum.txt needs frequency and inoise_spectrum")
    terms["strongarm"] = integrator_noise(spectrum["frequency"], spectrum["inoise_spectrum"], t_int) / gain
    total = math.sqrt(sum(volts ** 2 for volts in terms.values()))
    found = {}
    for name, volts in list(terms.items()) + [("total", total)]:
        found[f"noise_{name}_uv"] = volts * 1e6
        found[f"noise_{name}_lsb"] = volts / lsb_v
    found["enob_noise_bits"] = enob_estimate(total / lsb_v)
    found["noise_cost_bits"] = BITS - found["enob_noise_bits"]
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = Path(argv[0] if argv else os.environ["SIGNOFF_DIR"])
        found = figures(folder)
    except KeyError:
        print("usage: python3 -m measure.noise [RUN_FOLDER] (default: $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

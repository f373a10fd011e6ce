# ---------------------------------------------------------------------------
# spectrum.py  coherent FFT, SINAD and ENOB
# ---------------------------------------------------------------------------
import math

import numpy

from .errors import MeasureError


def coherent_bin(samples, cycles):
    count = len(samples)
    if count < 8:
        raise MeasureError(f"a record of {count} samples is too short for a spectrum")
    if not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} input cycles in {count} samples is not below Nyquist")
    if math.gcd(cycles, count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples is not coherent (they share a factor)")
    return cycles


def power_spectrum(samples):
    values = numpy.asarray(samples, dtype=float)
    if values.ndim != 1 or not numpy.all(numpy.isfinite(values)):
        raise MeasureError("the record holds a value that is not a finite number")
    spectrum = numpy.fft.rfft(values) / len(values)
    power = numpy.abs(spectrum) ** 2
    power[1:] *= 2
    if len(values) % 2 == 0:
        power[-1] /= 2
    return power


def sinad_db(samples, cycles):
    """Signal to noise and distortion of a coherent record, rectangular window, DC left out."""
    coherent_bin(samples, cycles)
    power = power_spectrum(samples)
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise MeasureError("the record holds no power at the input frequency")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def noise_and_distortion_rms(samples, cycles):
    """Root mean square of everything but DC and the input tone, in the samples' unit."""
    coherent_bin(samples, cycles)
    power = power_spectrum(samples)
    return math.sqrt(max(power[1:].sum() - power[cycles], 0.0))


def enob_bits(samples, cycles, full_scale):
    """Effective bits as IEEE Std 1241 defines them: log2 of the full-scale range over
    the noise and distortion times the square root of 12, so that an ideal converter reads
    its own resolution at any input level. full_scale is in the samples' unit (codes: 2**bits)."""
    if not full_scale > 0:
        raise MeasureError("the full-scale range must be positive")
    noise = noise_and_distortion_rms(samples, cycles)
    if noise == 0:
        return math.inf
    return math.log2(full_scale / (noise * math.sqrt(12)))

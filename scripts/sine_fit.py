"""Peak residual of sampled plate voltages against a fitted sine, as the sampler_hold bench measures it."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from sndr import keyed_lines


class FitError(Exception):
    """Sampled values that cannot be fitted."""


def distortion_lsb(angles, values, lsb):
    """Largest |value - a sin(angle) - b cos(angle)| over the samples, in units of lsb.

    a and b are fitted by least squares with no constant term, so a fixed delay and the gain
    drop out, and an offset stays in the residual.
    """
    if len(angles) != len(values):
        raise FitError(f"{len(angles)} angles against {len(values)} values")
    if len(values) < 4:
        raise FitError(f"{len(values)} samples are too few to fit a sine")
    if not lsb > 0:
        raise FitError(f"an LSB of {lsb} V")
    if not all(math.isfinite(number) for number in list(angles) + list(values)):
        raise FitError("a sample that is not a finite number")

    sines = [math.sin(angle) for angle in angles]
    cosines = [math.cos(angle) for angle in angles]
    s_ss = sum(s * s for s in sines)
    s_cc = sum(c * c for c in cosines)
    s_sc = sum(s * c for s, c in zip(sines, cosines))
    y_s = sum(y * s for y, s in zip(values, sines))
    y_c = sum(y * c for y, c in zip(values, cosines))
    determinant = s_ss * s_cc - s_sc * s_sc
    if determinant <= 1e-9 * s_ss * s_cc:
        raise FitError("the sampling phases do not span the sine")
    fit_a = (y_s * s_cc - y_c * s_sc) / determinant
    fit_b = (y_c * s_ss - y_s * s_sc) / determinant
    residuals = [y - fit_a * s - fit_b * c for y, s, c in zip(values, sines, cosines)]
    return max(abs(residual) for residual in residuals) / lsb


def read_sampled(path):
    """(angle, volts) of each 'sampled TIME_NS ANGLE VOLTS' line in a model record."""
    samples = []
    for number, fields in keyed_lines(path, "sampled time angle volts", FitError):
        try:
            _, angle, volts = (float(field) for field in fields[1:])
        except ValueError:
            raise FitError(f"{path} line {number} is not numeric") from None
        samples.append((angle, volts))
    return samples

"""SNDR of a coherently sampled sine record, from its codes."""

import cmath
import math
import sys


class RecordError(Exception):
    """A code record that cannot be measured."""


def bin_power(samples, index):
    """Power of one two-sided DFT bin pair, as a share of a full-scale sine's mean square."""
    count = len(samples)
    total = sum(value * cmath.exp(-2j * math.pi * index * number / count)
                for number, value in enumerate(samples))
    scale = 1 if index in (0, count // 2) else 2
    return scale * abs(total / count) ** 2


def sndr_db(samples, signal_bin):
    """Signal over everything else but DC, in dB, for a record with the signal in one bin.

    The record must hold a whole number of input cycles, so no window is applied.
    """
    count = len(samples)
    if count < 16:
        raise RecordError(f"{count} samples are too few")
    if not 0 < signal_bin < count // 2:
        raise RecordError(f"signal bin {signal_bin} is not between DC and Nyquist of {count} samples")
    if math.gcd(signal_bin, count) != 1:
        raise RecordError(f"signal bin {signal_bin} shares a factor with {count} samples, so "
                          "the record repeats and hides its errors")

    mean = sum(samples) / count
    total = sum((value - mean) ** 2 for value in samples) / count
    signal = bin_power(samples, signal_bin)
    if signal <= 0:
        raise RecordError("the record holds no signal")
    rest = total - signal
    if rest <= signal * 1e-15:
        return math.inf
    return 10 * math.log10(signal / rest)


def keyed_lines(path, shape, error):
    """(line number, fields) of each line of a model record whose first field is shape's.

    shape names the fields, as in 'code time value'. Lines with other keys are passed over, a
    keyed line must hold as many fields as shape, and any fault is raised as error.
    """
    key, width = shape.split()[0], len(shape.split())
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from failure
    found = [(number, fields) for number, fields in enumerate(lines, start=1) if fields[0] == key]
    for number, fields in found:
        if len(fields) != width:
            raise error(f"{path} line {number} is not '{shape}'")
    return found


def read_codes(path):
    """Codes of a model record: lines 'code TIME_NS VALUE', other keyed lines ignored."""
    codes = []
    for number, fields in keyed_lines(path, "code time value", RecordError):
        try:
            value = int(fields[2])
            float(fields[1])
        except ValueError:
            raise RecordError(f"{path} line {number} is not numeric") from None
        if not 0 <= value <= 63:
            raise RecordError(f"{path} line {number} holds code {value}, outside 0 to 63")
        codes.append(value)
    return codes


def main(arguments):
    if len(arguments) != 4:
        print("usage: sndr.py CODES SAMPLES SIGNAL_BIN")
        return 2
    try:
        count, signal_bin = int(arguments[2]), int(arguments[3])
        codes = read_codes(arguments[1])
        if len(codes) < count:
            raise RecordError(f"{len(codes)} codes in {arguments[1]}, {count} needed")
        value = sndr_db(codes[len(codes) - count:], signal_bin)
    except (RecordError, ValueError) as error:
        print(f"sndr measurement failed: {error}")
        return 1
    print(f"sndr_db = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Waveform access for the bench measurements: ngspice wrdata files, crossings and sampling."""

import bisect
import math
import os


class WaveformError(Exception):
    """A waveform file or signal that cannot be measured."""


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to list of floats, with the scale under 'time'.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from error

    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")

    names = lines[0]
    if names[0] != "time":
        raise WaveformError(f"{path} has no header with time first")

    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path} line {number} is not numeric") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path} line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path} has a time scale that does not increase")
    return columns


def column(waveforms, name):
    """One column by name, with an error that names what is missing."""
    try:
        return waveforms[name]
    except KeyError:
        raise WaveformError(f"the waveform has no column {name}") from None


def crossings(time, values, level, edge):
    """Times where values cross level, linearly interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")

    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        rising = before < level <= after
        falling = before > level >= after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, instant):
    """Linear interpolation of values at one instant inside the time scale."""
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"instant {instant:.4g} s lies outside the waveform")
    index = bisect.bisect_left(time, instant)
    if time[index] == instant:
        return values[index]
    share = (instant - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def window(time, values, start, end):
    """The samples with start <= time <= end."""
    first = bisect.bisect_left(time, start)
    last = bisect.bisect_right(time, end)
    return values[first:last]


def first_after(instants, start):
    """The first instant at or after start, or None."""
    for instant in instants:
        if instant >= start:
            return instant
    return None


def report(bench, measure, withheld_figures, arguments):
    """Run measure on the bench's waveform file and print its figures as name = value lines.

    The file is read from the folder given as the first argument, else from SIGNOFF_DIR.
    Returns the exit status: 1 when the waveform cannot be measured.
    """
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, withheld = measure(read_wrdata(os.path.join(folder, f"{bench}.dat")))
    except WaveformError as error:
        print(f"{bench} measurement failed: {error}")
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if withheld:
        print(f"{withheld_figures} withheld: {withheld}")
    return 0

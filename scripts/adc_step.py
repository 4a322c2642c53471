"""Conversion figures of the adc_step bench, read from the waveforms that its deck writes."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from waveform import (WaveformError, column, crossings, first_after, report,
                      value_at, window)

CYCLE = 62.5e-9
FRAME = 16 * CYCLE
CONVERSIONS = 6

# cmp_p must be settled this long before a capture edge, as the co-simulation's decision delay
DECISION_SETUP = 5.96e-9

# adc_bridge thresholds of the logic inputs, as a share of the supply
LOGIC_LOW = 0.3
LOGIC_HIGH = 0.7


def ideal_code(differential, lsb):
    """Offset-binary code of an ideal 6-bit sign-magnitude quantiser."""
    return min(63, max(0, math.floor(differential / lsb) + 32))


def capture_edges(time, clock, comp_clock, vdd, start):
    """Rising clock edges after start at which the logic captures a comparator decision.

    A capture follows a cycle whose low phase clocked the comparator.
    """
    edges = []
    for edge in crossings(time, clock, LOGIC_HIGH * vdd, "rise"):
        if edge < start:
            continue
        recent = window(time, comp_clock, edge - 0.75 * CYCLE, edge)
        if recent and max(recent) > vdd / 2:
            edges.append(edge)
    return edges


def decision_at(time, decision, instant, vdd):
    """1 or 0 for a valid logic level of cmp_p at instant, None between the thresholds."""
    level = value_at(time, decision, instant)
    if level >= LOGIC_HIGH * vdd:
        return 1
    if level <= LOGIC_LOW * vdd:
        return 0
    return None


def word_at(time, word, instant):
    """Integer value of a word probe, which must sit on an integer level."""
    level = value_at(time, word, instant)
    value = round(level)
    if abs(level - value) > 0.05:
        raise WaveformError(f"word probe reads {level:.3f} at {instant * 1e9:.1f} ns, not an integer")
    return value


def converter_captures(waveforms, start):
    """A converter deck's capture edges after start, and how many find cmp_p between logic levels."""
    time = column(waveforms, "time")
    vdd = column(waveforms, "v(VDDA)")[-1]
    edges = capture_edges(time, column(waveforms, "v(xadc.xcontrol.clk_in)"),
                          column(waveforms, "v(xadc.clkc)"), vdd, start)
    decisions = column(waveforms, "v(xadc.xcontrol.cmpp_in)")
    return edges, sum(1 for edge in edges
                      if decision_at(time, decisions, edge - DECISION_SETUP, vdd) is None)


def calibration_time(time, reset, cal_done, vdd):
    """Reset release to cal_done, in seconds."""
    releases = crossings(time, reset, vdd / 2, "rise")
    if not releases:
        raise WaveformError("reset is never released")
    done = first_after(crossings(time, cal_done, 0.5, "rise"), releases[0])
    if done is None:
        raise WaveformError("cal_done never rises after reset release")
    return releases[0], done, done - releases[0]


def conversions(waveforms, start, count, lsb, vdd):
    """(differential input at the sampling edge, code) of the first count conversions after start."""
    time = column(waveforms, "time")
    sample = column(waveforms, "v(xadc.sample)")
    positive = column(waveforms, "v(INP_SRC)")
    negative = column(waveforms, "v(INN_SRC)")
    valid = column(waveforms, "v(VALID_LEVEL)")
    code = column(waveforms, "v(CODE_VALUE)")

    sampling_edges = [edge for edge in crossings(time, sample, vdd / 2, "fall") if edge > start]
    strobes = [edge for edge in crossings(time, valid, 0.5, "rise") if edge > start]
    if len(sampling_edges) < count:
        raise WaveformError(f"{len(sampling_edges)} sampling edges after calibration, {count} needed")

    results = []
    for sampling_edge in sampling_edges[:count]:
        strobe = first_after(strobes, sampling_edge)
        if strobe is None or strobe - sampling_edge > FRAME:
            raise WaveformError(f"no valid strobe within a frame of the sampling edge at "
                                f"{sampling_edge * 1e9:.1f} ns")
        differential = (value_at(time, positive, sampling_edge)
                        - value_at(time, negative, sampling_edge))
        results.append((differential, word_at(time, code, strobe + CYCLE / 2)))
    return results


def measure(waveforms):
    """Figures of one run, as (name, value) pairs in print order, and the reason for any withheld."""
    time = column(waveforms, "time")
    vdd = column(waveforms, "v(VDDA)")[-1]
    vref = column(waveforms, "v(VREF_SRC)")[-1]
    lsb = 2 * vref / 64

    release, done, cal_time = calibration_time(
        time, column(waveforms, "v(RST_SRC)"), column(waveforms, "v(CAL_DONE_LEVEL)"), vdd)

    edges, invalid = converter_captures(waveforms, release)
    if not edges:
        raise WaveformError("the comparator is never clocked")

    trim = word_at(time, column(waveforms, "v(TRIM_VALUE)"), done + CYCLE / 2)
    results = conversions(waveforms, done, CONVERSIONS, lsb, vdd)

    figures = [("captures", len(edges)), ("invalid_captures", invalid),
               ("cal_time_us", cal_time * 1e6), ("trim_word", trim),
               ("trim_magnitude", trim % 32)]
    conversion, withheld = conversion_figures(results, lsb, invalid)
    return figures + conversion, withheld


def conversion_figures(results, lsb, invalid):
    """Each conversion's input, code and error, then the worst error unless a capture was invalid."""
    figures, worst = [], 0
    for number, (differential, code) in enumerate(results, start=1):
        ideal = ideal_code(differential, lsb)
        error = code - ideal
        worst = max(worst, abs(error))
        figures += [(f"input_{number}_lsb", differential / lsb), (f"code_{number}", code),
                    (f"ideal_{number}", ideal), (f"error_{number}_lsb", error)]

    if invalid:
        return figures, f"{invalid} captures of cmp_p between logic levels"
    return figures + [("code_error_lsb", worst)], None


def main(arguments):
    return report("adc_step", measure, "code_error_lsb", arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Calibration and offset figures of the comp_offset bench, read from the waveforms that its deck writes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from adc_step import CYCLE, DECISION_SETUP, calibration_time, capture_edges, decision_at, word_at
from waveform import WaveformError, column, crossings, first_after, report, value_at, window

# Widest bracket of decided inputs that still counts as one flip point. The kick of each
# decision is still settling on the tracking plates at the next one, and at ss_cold this left
# brackets of up to 0.10 mV in 200 samples, so 0.05 mV withheld 14 of them.
FLIP_RESOLUTION = 0.15e-3

TRIM_END = 31


def evaluations(waveforms, start, vdd):
    """(instant, differential top-plate voltage, decision) of every comparator evaluation after start.

    The differential is taken as the comparator clock rises; the decision is the one captured at
    the next capture edge, None where cmp_p sat between logic levels there.
    """
    time = column(waveforms, "time")
    comp_clock = column(waveforms, "v(CLKC)")
    top_positive = column(waveforms, "v(TOPP)")
    top_negative = column(waveforms, "v(TOPN)")
    decisions = column(waveforms, "v(xcontrol.cmpp_in)")

    edges = capture_edges(time, column(waveforms, "v(xcontrol.clk_in)"), comp_clock, vdd, start)
    found = []
    for instant in crossings(time, comp_clock, vdd / 2, "rise"):
        if instant < start:
            continue
        edge = first_after(edges, instant)
        if edge is None or edge - instant > CYCLE:
            continue
        differential = value_at(time, top_positive, instant) - value_at(time, top_negative, instant)
        found.append((instant, differential, decision_at(time, decisions, edge - DECISION_SETUP, vdd)))
    return found


def flip_point(decided):
    """Input where the decision flips, from the decisions of one bisection search.

    decided holds (differential, decision) pairs; a decision of 1 means the input was above the
    flip point. The flip point is the middle of the bracket between the highest input decided
    below and the lowest decided above. A comparator that remembers its previous decision can
    make the two overlap slightly, which is accepted up to the resolution.
    """
    below = [differential for differential, decision in decided if decision == 0]
    above = [differential for differential, decision in decided if decision == 1]
    if not below or not above:
        raise WaveformError("the search ended with every decision on one side")

    low, high = max(below), min(above)
    if low - high > FLIP_RESOLUTION:
        raise WaveformError("the decisions fall as the input rises")
    if high - low > FLIP_RESOLUTION:
        raise WaveformError(f"the search has not settled: its bracket spans {(high - low) * 1e3:.3f} mV")
    return (low + high) / 2


def vcm_sag(waveforms, instants):
    """Largest drop of VCM from its value at a comparator clock edge over the following half cycle."""
    time = column(waveforms, "time")
    common_mode = column(waveforms, "v(VCM)")
    worst = 0.0
    for instant in instants:
        start = value_at(time, common_mode, instant)
        during = window(time, common_mode, instant, instant + CYCLE / 2)
        worst = max(worst, start - min(during + [start]))
    return worst


def measure(waveforms):
    """Figures of one run, as (name, value) pairs in print order, and the reason for any withheld."""
    time = column(waveforms, "time")
    vdd = column(waveforms, "v(VDDA)")[-1]

    release, done, cal_time = calibration_time(
        time, column(waveforms, "v(RST_SRC)"), column(waveforms, "v(CAL_DONE_LEVEL)"), vdd)
    trim = word_at(time, column(waveforms, "v(TRIM_VALUE)"), done + CYCLE / 2)
    magnitude = trim % 32

    load = column(waveforms, "v(LOAD_SRC)")
    load_start = first_after(crossings(time, load, vdd / 2, "rise"), done)
    load_end = first_after(crossings(time, load, vdd / 2, "fall"), done)
    if load_start is None or load_end is None:
        raise WaveformError("zero trim is never loaded")

    found = evaluations(waveforms, release, vdd)
    invalid = sum(1 for _, _, decision in found if decision is None)
    calibrating = [instant for instant, _, _ in found if instant < done]
    if len(calibrating) != 6:
        raise WaveformError(f"{len(calibrating)} comparator clocks during calibration, 6 expected")
    calibrated = [(differential, decision) for instant, differential, decision in found
                  if done < instant < load_start]
    untrimmed = [(differential, decision) for instant, differential, decision in found
                 if instant > load_end]
    if word_at(time, column(waveforms, "v(TRIM_VALUE)"), load_end) != 0:
        raise WaveformError("the trim word is not zero after the trim load")

    figures = [("evaluations", len(found)), ("invalid_captures", invalid),
               ("cal_time_us", cal_time * 1e6), ("vcm_sag_mv", vcm_sag(waveforms, calibrating) * 1e3)]
    if invalid:
        return figures, f"{invalid} captures of cmp_p between logic levels"

    figures += [("trim_word", trim), ("trim_magnitude", magnitude),
                ("trim_margin", TRIM_END - magnitude),
                ("offset_cal_mv", flip_point(calibrated) * 1e3),
                ("offset_raw_mv", flip_point(untrimmed) * 1e3)]
    return figures, None


def main(arguments):
    return report("comp_offset", measure, "trim and offset figures", arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Figures of the wake_reset bench: calibration again after a sleep and a reset, and two conversions."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from adc_step import CYCLE, conversion_figures, conversions, converter_captures, word_at
from waveform import WaveformError, column, crossings, first_after, report, value_at

CONVERSIONS = 2


def resets(time, reset, vdd):
    """Instants of the power-up release, the assertion on waking and the release after it."""
    releases = crossings(time, reset, vdd / 2, "rise")
    assertions = crossings(time, reset, vdd / 2, "fall")
    if len(releases) != 2 or len(assertions) != 1:
        raise WaveformError(f"{len(releases)} reset releases and {len(assertions)} assertions, "
                            f"not two and one")
    if not releases[0] < assertions[0] < releases[1]:
        raise WaveformError("reset is not released, asserted and released again in that order")
    return releases[0], assertions[0], releases[1]


def calibrations(time, cal_done, power_up, assertion, wake):
    """cal_done's rise after each release; it must fall while reset is asserted."""
    rises = crossings(time, cal_done, 0.5, "rise")
    falls = crossings(time, cal_done, 0.5, "fall")
    first = first_after(rises, power_up)
    if first is None or first > assertion:
        raise WaveformError("cal_done does not rise between power-up and the reset on waking")
    cleared = first_after(falls, assertion)
    if cleared is None or cleared > wake:
        raise WaveformError("cal_done is not cleared by the reset on waking")
    second = first_after(rises, wake)
    if second is None:
        raise WaveformError("cal_done never rises after the reset on waking")
    return first, second


def measure(waveforms):
    """Figures of one run, as (name, value) pairs in print order, and the reason for any withheld."""
    time = column(waveforms, "time")
    vdd = column(waveforms, "v(VDDA)")[-1]
    lsb = 2 * column(waveforms, "v(VREF_SRC)")[-1] / 64

    power_up, assertion, wake = resets(time, column(waveforms, "v(RST_SRC)"), vdd)
    first, second = calibrations(time, column(waveforms, "v(CAL_DONE_LEVEL)"),
                                 power_up, assertion, wake)

    trim = column(waveforms, "v(TRIM_VALUE)")
    trim_power_up = word_at(time, trim, first + CYCLE / 2)
    trim_wake = word_at(time, trim, second + CYCLE / 2)
    vcm = column(waveforms, "v(xadc.vcm)")
    boost = column(waveforms, "v(xadc.vboost)")

    edges, invalid = converter_captures(waveforms, wake)
    if not edges:
        raise WaveformError("the comparator is never clocked after waking")

    figures = [("vcm_at_assert_v", value_at(time, vcm, assertion)),
               ("boost_lift_at_assert_v", value_at(time, boost, assertion) - vdd),
               ("vcm_at_release_v", value_at(time, vcm, wake)),
               ("captures", len(edges)), ("invalid_captures", invalid),
               ("cal_time_us", (second - wake) * 1e6),
               ("trim_word_power_up", trim_power_up), ("trim_word_wake", trim_wake)]

    # Sign and magnitude words: the change counts trim steps through zero as well.
    def signed(word):
        return word % 32 if word >= 32 else -(word % 32)

    figures.append(("trim_change_codes", abs(signed(trim_wake) - signed(trim_power_up))))

    results = conversions(waveforms, second, CONVERSIONS, lsb, vdd)
    conversion, withheld = conversion_figures(results, lsb, invalid)
    return figures + conversion, withheld


def main(arguments):
    return report("wake_reset", measure, "code_error_lsb", arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

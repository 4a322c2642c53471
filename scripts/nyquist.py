"""SNDR of the whole converter on transistors from its coherent record near Nyquist."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import adc_step
import sndr
from waveform import WaveformError, column, report

CONVERSIONS = 64
SIGNAL_BIN = 31


def measure(waveforms):
    """Figures of one run, as (name, value) pairs, and the reason for any withheld."""
    time = column(waveforms, "time")
    vdd = column(waveforms, "v(VDDA)")[-1]
    lsb = 2 * column(waveforms, "v(VREF_SRC)")[-1] / 64

    release, done, _ = adc_step.calibration_time(
        time, column(waveforms, "v(RST_SRC)"), column(waveforms, "v(CAL_DONE_LEVEL)"), vdd)
    edges, invalid = adc_step.converter_captures(waveforms, release)
    codes = [code for _, code in adc_step.conversions(waveforms, done, CONVERSIONS, lsb, vdd)]

    figures = [("captures", len(edges)), ("invalid_captures", invalid)]
    if invalid:
        return figures, f"{invalid} captures of cmp_p between logic levels"
    try:
        figures.append(("sndr_db", sndr.sndr_db(codes, SIGNAL_BIN)))
    except sndr.RecordError as error:
        raise WaveformError(str(error)) from None
    return figures, None


def main(arguments):
    return report("nyquist", measure, "sndr_db", arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
